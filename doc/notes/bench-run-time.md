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

## CPU time of CI

The continuous calibration noise (see the design note on the time step of
the search transient) lets `calibrate` search at reltol=1e-3 again. The
table below gives the CPU time (user plus system of the whole `signoff sim`
call, netlist preparation included) of one run of every bench at tt, and
the runs that CI makes of it (`signoff sim`, one ngspice thread, extracted
core, on a host shared with other simulations).

| Bench | CPU a run at tt | Runs in CI |
|---|---|---|
| `calibrate` | 72 s (78 s over the four corners) | 80 |
| `channel` | 164 s, 101 s with xtrtol | 4 |
| `converge` | 115 s, 86 s with xtrtol | 4 |
| `model` | 108 s | 4, and 4 for the DAC-diode fault |
| `drift` | 57 s a sample, 38 s with xtrtol | 10 |
| `replica_loop` | 60 s | 4 |
| `delay` | 42 s | 4, and 4 for the gain-load fault |
| `startup` | 39 s | 4 |
| `noise` | 34 s | 4 |
| `dac_loop` | 18 s | 4 |
| `saturation` | 12 s | 4 |
| `rin` | 9 s | 4 |
| `core_rin` | 5 s | 4 |
| `fsm` | 2 s | 1, and 1 for the logic fault |
| `flow` | 96 s | 1 |
| Drawn checks of the core (DRC, LVS, PEX) | 18 s | 1 |
| `make unit` | 11 s | 1 |

ngspice lowers trtol from 7 to 1 whenever XSPICE devices are present, so
every bench that runs the FSM under `d_cosim` searched with a tighter time
step control than plain ngspice. `set xtrtol=7` before the search transient
and `unset xtrtol` after it restore the default for `channel`, `converge`
and `drift`, which cuts their runs by a third. Every run that CI makes of
them finished, and its figures are equal to those without xtrtol (to the
digits of the CI record where that is the reference), except the channel's
power, which moves in its fifth digit. The table below compares them (`signoff sim`, extracted core). The figures
without xtrtol at ss_cold and ff_hot, and for drift samples 3 to 10, are
those of the fresh-clone CI run of 3dec0dd.

| Run | Without xtrtol | With xtrtol | CPU with xtrtol |
|---|---|---|---|
| `channel` tt | 0 wrong, 33 cycles, 282.9956 uW, 35.34 nA | 0 wrong, 33 cycles, 282.9633 uW, 35.34 nA | 101 s |
| `channel` ss_cold | 0 wrong, 33 cycles, 48.9 nA | 0 wrong, 33 cycles, 48.93 nA | 112 s |
| `channel` ff_hot | 0 wrong, 33 cycles, 2.9 nA | 0 wrong, 33 cycles, 2.92 nA | 104 s |
| `channel` ss_hot | 0 wrong, 33 cycles, 191.3367 uW, 46.819 nA | 0 wrong, 33 cycles, 191.3375 uW, 46.819 nA | 108 s |
| `converge` tt | codes 1, 62, 2.1 and 1.5 nA, 125.6613 nA | codes 1, 62, 2.1 and 1.5 nA, 125.6613 nA | 86 s |
| `converge` ss_cold | codes 1, 62, 0.9 and 0.8 nA, 123.8 nA | codes 1, 62, 0.9 and 0.8 nA, 123.8198 nA | 92 s |
| `converge` ff_hot | codes 1, 62, 3.7 and 2.8 nA, 129.5 nA | codes 1, 62, 3.7 and 2.8 nA, 129.5054 nA | 82 s |
| `converge` ss_hot | codes 1, 62, 2.1 and 1.3 nA, 124.3649 nA | codes 1, 62, 2.1 and 1.3 nA, 124.3649 nA | 100 s |
| `drift` tt, samples 1 and 2 | 0.08337, 0.2374 uA | 0.08337, 0.2374 uA | |
| `drift` tt, 10 samples | 0.41 uA, shunt -0.18 to 0.06 uA | 0.41139 uA, shunt -0.17947 to 0.06041 uA | 38 s a sample |

`calibrate` keeps trtol=1, because with xtrtol its tt sample 12 stopped
with a time step too small (see the design note on the time step of the
search transient).

The 80 `calibrate` runs took 104 CPU-minutes in all (72 to 84 s a run from
tt to ss_hot), against about 183 at reltol=1e-4. `channel`, `converge` and
`drift` take 20 CPU-minutes with xtrtol, against 29 without. Scaled by 1.08
from tt to the mean of the four corners (the factor of `calibrate`), the
other benches of the sign-off take about 24 CPU-minutes and the faults'
reruns about 11. With the core's own configuration, its drawn checks and
the unit tests, CI comes to about 160 CPU-minutes, or about 20 minutes of
simulation on 8 cores and 80 on 2, before the installation and the serial
steps. These are estimates from single runs on a shared host. A fresh-clone
CI run has not been made with these changes.

The next largest costs are the `model` bench (8 runs with its fault), whose
three trip sweeps take 1601 points each at 10 nA, and the `delay` bench (8
runs), whose trip sweep takes 801 points. The coarse and fine sweeps of the
other benches would cut both on the same grid points, provided that the
fine window holds the points that the model reads within 0.1 uA of its
trip. A single run of each is 108 and 42 s at tt, so the saving is at most
a few CPU-minutes.
