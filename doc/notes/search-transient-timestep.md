# Time step too small in the search transient

The search transients of `calibrate`, `converge`, `drift` and `channel` run
at ngspice's default reltol=1e-3 with a 1 ns longest step, and every trip
sweep after them returns to reltol=1e-4. `calibrate` also injects the
channel's input noise while it calibrates, and that source decided whether
its transient could run at the default tolerance.

## 1 Failure with the stepped noise

The first injected noise was a Gaussian current at `in`, 0.2 uA held for
4 ns. At reltol=1e-3, 2 of the 80 runs of a whole sign-off run stopped with
"Timestep too small" (ss_cold sample 2 at 1.443 us, ff_hot sample 4 at
1.278 us, extracted core), so the residual, untrimmed and coverage rows had
no value there. The same two samples failed again with `itl4=100`, and
ff_hot sample 4 failed without KLU too, always at the same time point. A
fresh-clone CI run with a 1 ns longest step stopped 2 other runs the same
way (tt sample 20 at 1.378 us, ff_hot sample 20 at 1.587 us), while
`converge`, `drift` and `channel`, which inject no noise, finished all their
runs. `calibrate` therefore went back to reltol=1e-4 for its search
transient, at about 137 s a run, and its 80 runs took about 183 of CI's
260 CPU-minutes.

## 2 Continuous noise

The noise is now a seeded Gaussian current held for 4 ns that drives a
shelf (pole 4.6 MHz, zero 7.6 MHz) and a 59 MHz pole, and a
transconductance puts the filtered voltage into `in`. The current at `in`
has no steps. Its shape follows the noise bench's spectrum during
calibration (cal high, capacitor on `b`, trip at code 32, nominal sample,
extracted core, run at the four corners), and its density is at least 1.2
times the largest of the four corners from 0.5 to 40 MHz. The four spectra
agree within 11 % from 2 to 40 MHz, so one fixed shape serves every corner
and no analysis is added to the run. The table below gives the densities
in pA/rtHz at `in`.

| MHz | 0.5 | 1 | 2 | 5 | 10 | 20 | 40 |
|---|---|---|---|---|---|---|---|
| tt | 12.1 | 12.4 | 13.7 | 13.4 | 10.9 | 8.3 | 7.8 |
| ss_cold | 11.1 | 11.7 | 13.5 | 13.1 | 10.6 | 8.3 | 7.6 |
| ff_hot | 15.1 | 14.5 | 14.7 | 13.7 | 11.2 | 8.7 | 8.3 |
| ss_hot | 12.7 | 13.3 | 13.9 | 12.7 | 10.4 | 8.4 | 8.4 |
| injected | 20.5 | 20.3 | 19.5 | 16.6 | 14.0 | 12.2 | 10.0 |

The transimpedance to `b` during calibration has its 3 dB point at 5 MHz
(ss_cold, ss_hot) to 10 MHz (ff_hot). Integrated through it over 0.5 to
40 MHz, the injected noise gives 1.07 (ff_hot) to 1.17 (ss_cold) times the
rms at `b` that 1.2 times the channel's own density would give, where the
flat source gave 1.23 to 1.29 times. Above about 50 MHz the input-referred
density of the channel rises while the transimpedance falls, and the
injected noise rolls off there. The rms of the filtered voltage was 0.100
to 0.107 V on tt samples 1 to 3 (a temporary measure in the calibrate
bench) against 0.106 V from the design.

The held source must be a current. A `trrandom` voltage source in its
place stopped every run within 140 ns with time steps of 1e-21 s, at 40,
100 and 140 ns, where the clock and reset edges fall. Its breakpoints at
every step are the likely cause.

## 3 Default tolerance again

With the continuous noise the search transient of `calibrate` runs at
reltol=1e-3 again. All 80 runs of 20 samples at each of the four corners
finished (`signoff sim signoff/tekcmp.toml calibrate --corner C --samples 20
-j 3`, extracted core). The table below gives their figures. CPU time is
user plus system of the whole `signoff sim` call over its 20 runs, and wall
time is for three runs at once on a host that other simulations shared.

| Corner | Worst residual | Untrimmed offset | Mean plus and minus 3 sigma | CPU a run | Wall, 20 runs |
|---|---|---|---|---|---|
| tt | 135.5 nA (sample 14) | -1756 to 1620 nA | -2404 to 3021 nA | 72 s | 8.4 min |
| ss_cold | 119.9 nA (sample 17) | -1258 to 1743 nA | -1846 to 2919 nA | 78 s | 9.2 min |
| ff_hot | 135.3 nA (sample 17) | -2658 to 1681 nA | -3437 to 3343 nA | 78 s | 9.2 min |
| ss_hot | 156.3 nA (sample 10) | -1404 to 1343 nA | -1927 to 2569 nA | 84 s | 9.8 min |

Every residual is within the 200 nA of the row. The untrimmed figures come
from the DC sweeps and equal those of the fresh-clone CI run of 3dec0dd.
The residuals are another noise draw, so single samples settle on other
codes than before (worst of 20 at ff_hot 135.3 nA against 167.0 nA, at tt
135.5 against 127.4 nA). The 80 runs took 104 CPU-minutes against about
183 at reltol=1e-4. A 40-sample record at ss_hot outside CI (`--samples
40`) also finished every run, with a worst residual of 156.3 nA (sample 10),
untrimmed offsets from -1692 to 1780 nA and mean plus and minus 3 sigma
from -2007 to 2713 nA.

ngspice lowers trtol from 7 to 1 whenever XSPICE devices are present (the
FSM's bridges and `d_cosim`), and `set xtrtol=7` restores it. On tt samples
1 to 20 this cut a run from 71 to 45 s with equal codes and residuals on
the 11 samples compared, but it stopped tt sample 12 at 529 ns with a time
step too small, so trtol stays at 1.

## 4 Longer search

The search now takes 39 cycles (see the design note on the calibration
decisions by majority), so the transient of `calibrate` runs to 2.08 us.
With the 1 ns longest step, samples 4 and 10 of 20 at ss_cold stopped with
a time step too small at 2.034 and 1.471 us (run `build/calibrate-20-ss_cold`,
extracted core), where the former schedule had finished all 20. Both
finished with a 0.5 ns longest step, and both with reltol=5e-4 at a 1 ns
step, on the same codes and residuals (34 and 8.96 nA, 32 and 10.54 nA).
CPU time of the whole run was 86 s with the shorter step and 91 s at the
tighter tolerance, against 84 s for sample 1 on the 1 ns step (one ngspice
thread each, by hand from the run folders). The search transient now runs
with a 0.5 ns longest step.
