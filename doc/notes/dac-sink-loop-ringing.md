# Trim DAC sink loop rang with twelve regulator fingers

The first fix of the regulator density kept the six load units and gave
XMNFA twelve fingers. Their gate area loads `xfix`, the second pole of the
loop, while the 750 nA keeps the unity-gain frequency high, so `vreg` rang
after a 10 mV step on `in`. The dac_loop deck, run in plain ngspice on a copy
of its tt run folder with that regulator, gave an overshoot of 11.2 %
(schematic).

With two load units and four fingers the overshoot is 0.05 % at tt, ss_cold
and ff_hot (dac_loop, schematic). Start-up did not slow, because `vbp` sets
it: the current at code 32 settles in 1.92 us at tt, against 2.03 us with six
units (same runs).
