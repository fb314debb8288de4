# Trim DAC glitch from switches below the cascodes

The first trim DAC steered each bit between its current source and its
cascode. The cascode source of an off path collapsed, so a code change gave a
dip of about 3 uA for 10 ns and a 20 mV kick on the cascode bias, and settling
took 63 ns. The switches now sit after the cascodes, steering to `in` or to a
dump node held near the level of `in`. Settling of the 31 to 32 step is now
about 2 ns (trimdac_dnl bench, hand runs at all three corners).
