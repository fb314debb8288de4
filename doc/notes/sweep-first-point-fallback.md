# False trip at the start of a sweep at ss_hot

The channel bench at ss_hot, with reset released at 9 us, calibrated to code
32 and made no wrong decision, but printed a residual of 3019 nA (channel
bench, extracted core, `t_release` of 9 us). Its sweep found the trip at a
column current of 6.15 uA. At ss_hot the first point of every DC sweep is
reached only by ngspice's transient fallback, and that point is not a
solution: `vcg` sat at 0.23 V and the column source gave 1 nA against 6 uA.
The next point converged to a state with 20 uA from the column source, and
only the third point and those after it held `vcg` at its level of 0.606 V.
`cmp` therefore crossed `vdd`/2 between the first points, and the bench took
that crossing for the trip. A longer fallback transient (`optran` up to
200 us) left the first point just as far off.

Every sweep of the channel, calibrate, converge and drift benches now starts
three points before its range, and the trip and the swept code are read from
the range only. The same deck's sweep at code 32 then gave -4.8 nA at ss_hot
(plain ngspice on the run's own deck, DC part only).
