# Bias still moving on a slow ramp to a high supply

The start-up rule was first timed from the supply's crossing of 1.08 V
alone, and the bias and the trim DAC had to settle within 2 us of it. On a
20 us ramp from 0 V the `startup` bench met that at ss_cold and ss_hot,
where the ramp ends at 1.08 V and both had settled before the crossing, and
at tt (1.26 us). At ff_hot it took 3.14 us (runs `pu_st_CORNER`, extracted
core). The ramp there goes on for 3.6 us beyond 1.08 V, and `vcg` follows
the supply by more than its 0.2 mV band until 0.5 us before the ramp ends,
so it settled 0.14 us after a release at 3 us. The DAC had settled 3.1 us
before the crossing.

This is the bias's dependence on the supply, about 0.6 % of a slow supply
change at ff_hot, and not a failed start-up. The `channel` bench with the
same 20 us ramp at ff_hot (run `pu_ch_ffhot_slow`, `--at t_ramp=20u`)
released reset 3 us after the crossing, 0.64 us before the supply stopped
rising, and settled on code 29 in 33 cycles with a residual of 2.92 nA and
no wrong decision.

The rule now also waits for the end of the ramp: `rst_n` stays low until
3 us after the supply reaches 1.08 V and until the supply has ended its
ramp. The slow ramp's settling is timed from the later of the two, and the
row `startup_slow_ramp` holds it to the 2 us budget at every corner. With
that, `startup` gave 0 at tt and ff_hot, where `vcg` settled 0.74 and
0.50 us before the ramp's end (run `st1`, extracted core). The channel
bench releases reset at the later of the two as well.

The slow ramp runs with a 5 ns longest step. A 1 ns step gave the same
figures at tt (1.2605 us from the crossing, `vcg` leaving its band at
19.261 us and the DAC at 15.337 us) and took the `startup` run 3 min 14 s
against 1 min 12 s (scratch copy of the bench, run `old_st_tt_1n`). The slow
ramp adds about 30 s to each `startup` run, which took 38 s at tt before.
