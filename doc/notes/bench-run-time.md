# Bench run time

A fresh-clone CI took 35 min 22 s on 8 cores, and the ss_hot corner adds a
quarter more runs. The table below gives the wall time of one run of each
bench at tt before and after the changes of this note (`signoff sim`, one
ngspice thread, extracted core, on a host shared with other simulations, so
times within about 10 % are not significant). Benches with samples are timed
over seeds 1 and 2 run one after the other.

| Bench | Before | After | Runs in CI |
|---|---|---|---|
| `calibrate`, two seeds | 9 min 48 s | 7 min 58 s | 20 seeds at 4 corners |
| `channel` | 18 min 6 s | 16 min 50 s, without KLU | 4 corners |
| `converge` | 9 min 35 s | 7 min 0 s | 4 corners |
| `drift`, two seeds | 8 min 43 s | 6 min 9 s | 10 seeds at tt |
| `dac_loop` | 27 s | 64 s, two input levels | 4 corners |
| `saturation` | 10 s | 10 s | 4 corners |

`calibrate` holds most of CI's CPU time (80 runs), and its 1.9 us transient
holds most of each run, because the injected noise changes every 1 ns and
sets the time step. Its two DC sweeps of 2000 and 2800 points took about a
quarter of the run. `converge` swept 16800 DC points a run.

Three changes make the runs cheaper without changing a figure:

1. Each trip is found on a 100 nA grid and then swept on the 5 nA grid over
   300 nA about it, on the same grid points as before, so about 200 points
   replace 2000 or 2800. Each sweep starts three points early to keep clear
   of a first point from ngspice's transient fallback.
2. The benches that run the FSM save only the vectors that they read, where
   they saved every node of the extracted core.
3. They solve with KLU. On the same calibrate deck at tt, KLU took 251 s
   against about 290 s for the default solver, with equal figures.

The figures at tt before and after are equal within their resolution:
`calibrate` residuals 119.87 and 11.867 nA before, 119.87 and 11.865 nA after,
untrimmed offsets 186.48 and -435.547 nA before, 186.48 and -435.545 nA after;
`converge` LSB 125.6563 and 125.6561 nA, codes 1 and 62, residuals 2.0 and
1.6 nA in both; `drift` 0.29309 and 0.15534 uA with shunt shares of
-0.17888 and -0.17779 uA in both; `channel` code 32, 33 cycles, 186.6661 uW and no wrong
decision in both; `dac_loop` at 0.38 V equal to the digit.

Not done: the transient time step. A larger maximum step in `channel` would
speed the 6.2 us wait for the bias, but it would change the decisions'
waveforms, and the noise injected into `calibrate` must keep its 1 ns steps.
The largest saving left is the `channel` bench's wait for the bias, which
the reset release parameter shortens once the bias settles faster.

## Time step and tolerance of the search transients

The search transients of `calibrate`, `converge`, `drift` and `channel` then
ran with a 0.2 ns longest step at reltol=1e-4, and the injected noise changed
every 1 ns. A calibrate transient alone took 5.0 min at tt on the nominal
sample, 2.6 min with a 2 ns longest step and the noise held for 4 ns at the
same density (0.18 uA, white to about 100 MHz, far above the 6 MHz that a
calibration decision sees), and 1.2 min with ngspice's default reltol=1e-3 on
top (scratch decks of the calibrate transient, extracted core, seeds 1 to 4
at tt). The settled codes were equal at both tolerances on all four seeds
(33, 28, 32 and 19). The search transients now run at a 2 ns longest step
and reltol=1e-3, and every trip sweep returns to reltol=1e-4 before it
starts, so the residual and untrimmed figures keep their resolution. The
noise is the same density as before but another draw, so single samples can
settle on other codes than they did.

With the reset released at 3 us, the `channel` run at ss_hot took 3 min 18 s
and `calibrate` 1.5 min a seed at tt (`signoff sim`, one thread each,
extracted core), against 17 min and 4 min before.
The faster gain stage raised the noise bench's density at ff_hot from 13.5
to 14.5 pA/rtHz, so the injected current is now 0.2 uA held for 4 ns, which
keeps it 1.2 times that density.
