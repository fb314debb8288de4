# Trim DAC fixed sink heavy from its regulator

The regulator XMNFA of the fixed sink ran four reference fingers at the
current of six load units (750 nA), three times the finger density of XMNRB.
Its gate, `xfix`, sat 43 mV above `vbn` at tt, and XMNFB sank 4.054 uA against
its nominal 3.938 uA (operating-point run of the DAC alone with the bias
mirror of the trimdac_dnl bench, plain ngspice, schematic). The trimdac_dnl
bench put the zero 91, 99 and 120 nA low at tt, ss_cold and ff_hot
(schematic).

The regulator now runs at the reference density, four fingers on two load
units (250 nA). `xfix` sits 3 to 6 mV below `vbn`, which is what the
regulator's higher drain voltage leaves. The dac_loop bench measures a sink
error of -0.004, -0.0003 and -0.066 LSB at tt, ss_cold and ff_hot (schematic,
nominal sample).
