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

A fresh-clone CI run with that setting still stopped 2 of its 80 calibrate
runs the same way (tt sample 20 at 1.378 us, ff_hot sample 20 at 1.587 us),
while the `converge`, `drift` and `channel` runs, which inject no noise,
finished in this and the whole sign-off run before (36 runs at reltol=1e-3).
The steps of the injected noise are the likely trigger. `calibrate` has gone
back to reltol=1e-4 for its search transient, keeping the 1 ns step and the
noise held for 4 ns. This costs about 80 s a run, so CI runs longer than its
30 minute aim.
