# Plain CMOS gain chain too slow at ss_cold

A chain of four plain CMOS inverters took 1.1 ns (b rising) and 1.6 ns (b
falling) from the trip of b to cmp at ss_cold, with b moving at 0.1 V/ns. At
1.08 V every stage sits near threshold at mid-rail, so each one lags on a slow
input. Making stage 2 ratioed as well, so that its load is already on, and
keeping stages 3 and 4 small brought it to 0.49 ns (hand runs of the block
alone). Positive feedback for hysteresis was also tried. It made the delay
0.7 to 3 ns at ss_cold and was dropped.
