# Calibration corrupted by slow trim DAC bias after power-up

The channel bench at tt first settled on code 60 and then made 8 wrong
decisions, although the same channel started from its operating point settled
on code 47 and made none. After the supply ramp, the gate node of the DAC's
PMOS unit sources (about 75 units of 16 um2 each, some 12 pF) was discharged by
only 1 uA, and the regulated cascode of the fixed sink charged its 3 pF gate
from a 250 nA load. Both took 3 to 4 us to settle, so the search ran on a DAC
whose currents were still moving.

The PMOS diode now has 16 units fed by 2 uA, the regulator load six units, and
the sink cascode an L of 1 um instead of 2 um. The DAC bias settles in about
1.5 us at tt. The channel needs that bias settling time after power-up before
`rst_n` is released, and the channel bench releases reset 2 us after the
supply is up. With that, the channel settled on code 48 and made no wrong
decision at tt (channel bench, schematic).
