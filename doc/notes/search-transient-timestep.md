# Time step too small in the search transient

With the search transient of `calibrate` at reltol=1e-3 and a 2 ns longest
step, 2 of the 80 runs of a whole sign-off run stopped with "Timestep too
small" (ss_cold sample 2 at 1.443 us, ff_hot sample 4 at 1.278 us, extracted
core), so the residual, untrimmed and coverage rows had no value there. The
same two samples failed again with `itl4=100`, and ff_hot sample 4 failed
without KLU too, always at the same time point. The first one lies 3 ns after
the clock edge at which the FSM takes `dout`.

Each of three changes let ff_hot samples 1 to 4 finish with equal figures
(residuals 40.6, 19.9, 14.1 and 167.0 nA): reltol=1e-4, reltol=5e-4, and a
1 ns longest step at reltol=1e-3 (scratch copies of the calibrate deck,
`signoff sim` at ff_hot). The 1 ns step cost no more time than the 2 ns step
on that host (86 to 95 s a run, against 122 to 144 s at reltol=5e-4 and
about 175 s at reltol=1e-4), so every search transient (`calibrate`,
`converge`, `drift` and `channel`) now runs with a 1 ns longest step at
reltol=1e-3. The ss_cold sample 2 then finished with a residual of 0.82 nA.
