# CI run time over its budget

## Failure

Two fresh-clone CI runs on 2026-12-27, of commits 0600d85 and 04dce1b,
missed CI's budget of 25 minutes on 8 cores and 180 CPU-minutes: 38 min
28 s and 283 CPU-minutes, then 36 min 47 s and 264.5 CPU-minutes (user plus
system as `time` prints it). Both were green with the sign-off result of
the run of 891d04d on 2026-12-26, whose circuits and benches they share and
which took 22 min 57 s and 166 CPU-minutes. In the run of 04dce1b the 80
`calibrate` runs took 179 of the 264.5 CPU-minutes, 134 s a run on average
(from the times of each run folder's deck and log). The run of c21c80f,
which adds this note to them, took 39 min 22 s and 284.8 CPU-minutes with
the same sign-off result.

## Cause

The same decks ran at different speeds on this host. The `saturation`
bench at tt took 10.0 s alone, as in the design note on the benches' run
time. The search transient of `calibrate`, tt sample 1, took 75 s alone and
124 s with five other decks running, while a whole run of the variant in
the second row of the table below took 82 s alone and 67 s with seven
others. `/proc/stat` showed no steal time. What slowed the runs was not
found.

The cost of a `calibrate` run was counted in Newton iterations, which do
not depend on the host (ngspice `rusage`, tt sample 1, extracted core, 1751
equations): 26298 in the search transient over 9991 time points, about 900
in each of the five operating points, all reached by dynamic gmin stepping,
and about 2.5 a point in the four trip sweeps, some 600 in all. Two things
set the transient's step. ngspice lowers trtol from 7 to 1 whenever XSPICE
devices are present, and the held noise current sets a breakpoint every
4 ns, after which ngspice cuts the step to a tenth and restarts at first
order.

## Attempts

Each attempt changed the search transient of `calibrate` and ran the bench
at the four corners, 20 samples each (`signoff sim`, extracted core, eight
runs at once), except the first, which ran the CI run's decks up to the end
of the search transient with ngspice, eight at once. The others also had
the narrower trip sweeps of the last paragraph. The time is the mean wall
time of a run, against 134 s in the CI run of 04dce1b.

| Search transient | Result | Time a run |
|---|---|---|
| held current, xtrtol=7, 0.5 ns longest step (transient alone, from the CI run's decks) | 80 of 80 finished, on the codes of the CI run | transient 83 s |
| 48 sines with the held current's spectrum up to 200 MHz, amplitudes and phases drawn from the run's seed, xtrtol=7, 1 ns | ss_cold sample 18 stopped at 595 ns with a time step too small | 77 s |
| the same at 0.5 ns | tt samples 3 and 4 stopped at 593 and 276 ns the same way | 115 s, with three other benches running |
| 41 sines up to 50 MHz, xtrtol=7, 1 ns | ss_cold sample 13 stopped at 596 ns the same way (stopped after 59 runs) | 74 s |
| 41 sines up to 50 MHz, xtrtol=7, 0.5 ns | tt sample 17 stopped at 1.875 us the same way (stopped after 73 runs) | 103 s |

Every stop was ngspice's "Timestep too small", at steps of 6.25e-22 to
1.25e-21 s, with no cause recorded. With trtol=1 and the held current,
none of the 320 `calibrate` runs of the four CI runs named above stopped,
and one of 40 at ss_hot did (sample 36, design note on the operating-point
fallback). The first row was not taken up: xtrtol=7 had stopped one run of
20 under an earlier schedule (design note on the time step of the search
transient), and with 26 s less a run it would still leave CI at about 230
CPU-minutes on this host, by estimate.

Narrowing each fine trip sweep to the 100 nA step of the coarse sweep that
holds the trip, on the same grid, gave equal figures in `converge`, `drift`,
`channel` and `model` at tt, but saves under 1 s of a `calibrate` run,
because each sweep's operating point costs some 900 iterations and a sweep
point 2.5. It was not taken up either.

## State

The benches are unchanged and the budget stays unmet, in the pending list.
What is left is the cause of the Newton failures under xtrtol=7, whose
runs took a fifth (held current, 0.5 ns) to nearly half (sines, 1 ns) less
time, and the operating points, about a seventh of a run's iterations.
