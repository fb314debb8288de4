# Trim DAC step heavy at ff_hot

XMNPB feeds the PMOS diode and so sets the LSB. Its cascode XMNPC had its gate
on `ibn`, like the reference cascode XMNRC. XMNRC is a diode, with a
drain-source voltage of 200 mV at tt and only 82 mV at ff_hot, while XMNPC
has 0.55 to 0.85 V. With the low Early voltage of these devices in weak
inversion, `xpb` sat 9.5 mV above `vbn` at tt and 21.5 mV at ff_hot, and XMNPB
carried 2.063 uA for a 2.000 uA reference at ff_hot (operating-point runs of
the DAC alone with the bias mirror of the trimdac_dnl bench, plain ngspice,
schematic). The trimdac_dnl bench measured an LSB of 128.9 nA at ff_hot
(schematic), and with the 15.5 LSB sink the sink error came to -0.51 LSB
there. Cascodes up to 8 um long still left `xpb` 9.4 mV high and raised `ibn`
from 0.54 to 0.62 V at ss_cold, too close to the compliance of its source.

The drain of XMNPB is now regulated to `vbn` in the same way as the fixed
sink's. XMNPA runs at the reference density and is loaded by a copy of XMPCD
on `vbpc`, so the loop has current at power-up. `xpb` sits 0.8 to 6 mV below
`vbn`, close to `xfix`, so both copies carry the same small error. The LSB is
124.6, 124.1 and 124.8 nA at tt, ss_cold and ff_hot (dac_loop, schematic,
nominal sample, 2 uA from the bench mirror).
