# Common-gate bias during calibration

In the `calibrate` bench at ss_hot, `vcg` sits 0.28 to 0.34 mV lower at the
code read (1770 ns) than at the reset release (100 ns) over samples 1 to 4
(extracted core, run `build/vcgfig_sshot`, figure `vcg_shift_mv`). A forced
offset between `vcg` and the gate of M2 moves the trip of a static-code DC
sweep by 65.1 nA for +0.3 mV, -65.0 nA for -0.3 mV and 217.5 nA for +1 mV
(sample 1, extracted core, scratch run `build/scr/dc1`), so 1 mV of `vcg` is
about 217 nA at the input.

## 1 Cause

Neither the calibration switch nor the trim DAC moves the settled bias. The
operating point of sample 1 at ss_hot gives `vcg` = 0.6059619 V, within
0.03 uV, with `cal` high at codes 0, 32 and 63, with `round` low, and with
`cal` low at the settled code (run `build/scr/dc1`). The trip sweep after the
search therefore sees the bias that the decisions saw, once it has settled.

The movement is transient. Steering `ical` changes the current of M1 by
10 uA, which steps `in` by 16 to 22 mV. The gate capacitance of M2 couples
3.4 to 4.2 % of that step onto `vcg`, and the replica loop, with `vcg` as
its dominant pole, restores it within 10 uV in about 0.7 us after an
overshoot of about 0.19 mV. In the bench this happens twice:

- The operating point is solved with the FSM outputs at zero (`cal` low,
  code 0), and the reset state (`cal` high, code 32, `round` high) arrives
  at 1 ns. The loop is still settling at the release and at the MSB
  decision. On the chip, reset is held long after the bias has settled in
  that state, so this part belongs to the bench.
- `cal` falls at 1740 ns, after the last decision. At the code read `vcg` is
  about 0.43 mV low, and it is back within 10 uV at about 2.42 us.

## 2 Contributions

Each contribution was separated in a scratch copy of the run of sample 1 at
ss_hot (extracted core, folders under `build/scr`). The table gives `vcg`
against its settled value at the MSB decision (390 ns), the largest error at
the five later decisions, and at the code read, with the input-referred
value at 217 nA/mV.

| Case | Run | MSB | Later bits | Read |
|---|---|---|---|---|
| Bench as is | `p1` | -131 uV (-28 nA) | 7 uV (1.5 nA) | -439 uV (-95 nA) |
| Noise removed | `x2_nonoise` | -124 uV | 7 uV | -437 uV |
| Everything static, noise | `x4_static` | -7 uV | 3 uV | -1 uV |
| Everything static, no noise | `x5_static_nonoise` | 0.0 uV | 0.0 uV | 0.0 uV |
| Switch alone (code 32, `round` high) | `x6_calonly` | -60 uV | 10 uV | -434 uV |
| Switch on `in`, gain stage `cal` held high | `x9_switch` | -71 uV | 12 uV | -400 uV |
| Calibration capacitor and gain stage alone | `x8_capgain` | -1 uV | 0.2 uV | -0.5 uV |
| DAC steps alone (`cal` held high) | `x3_daconly` | -18 uV (-4 nA) | 13 uV (3 nA) | 3 uV |
| DAC steps, `ibn` from an ideal source | `x7_ibn_ideal` | -18 uV | 13 uV | 3 uV |

With everything static and no noise, `vcg` holds to better than 0.1 uV over
3 us, so the replica loop itself, gate leakage at 100 C and the simulator add
nothing. The injected noise moves `vcg` by a few microvolts. The DAC moves
`vcg` only through the small steps of `in` at each code change, because the
run with `ibn` from an ideal source gives the same figures to 0.1 uV. The
calibration capacitor and the supply current of the gain stage add at most
7 uV.

## 3 Result

No circuit was changed. The calibration switch disturbs `vcg` only while the
loop recovers from the step of `in`, and in the chip's sequence no decision
falls in that time. Every code step of the DAC leaves at most 13 uV (3 nA) at
the following decision. Every later use of the channel sees the settled
bias, whose level does not depend on `cal`, `round` or the code.

The start of the bench leaves the MSB decision about 0.13 mV low (about
-28 nA, in favour of a high `dout`), which the chip does not see. It matters
only where the untrimmed offset lies within about 30 nA of the threshold.

The step of `in` when `ical` is removed is no larger than the steps that
column data make in operation, and the first decisions after `done` see a
`vcg` error of up to -0.53 mV (about -115 nA) falling to 10 uV within 0.7 us.
This is a dynamic error of the comparator at any large step of `in`, not one
of calibration.

## 4 Other corners

The same picture holds at tt and ff_hot. The settled `vcg` of sample 1 is
the same within 0.01 uV with `cal` high or low and at every code tried, and
a forced offset of 1 mV moves the trip by 276 nA at tt and 229 nA at ff_hot
(scratch runs `build/scr/dctt` and `build/scr/dcff`). The table below gives
`vcg` against its settled value in the bench as it is (sample 1, scratch runs
`build/scr/ptt` and `build/scr/pff`, with noise).

| Corner | MSB | Later bits | Read |
|---|---|---|---|
| tt | -18 uV (-5 nA) | 18 uV (5 nA) | -274 uV (-76 nA) |
| ff_hot | -28 uV (-6 nA) | 6 uV (1.3 nA) | -355 uV (-81 nA) |
| ss_hot | -131 uV (-28 nA) | 7 uV (1.5 nA) | -439 uV (-95 nA) |

## 5 Figure

`calibrate` prints `vcg_release` and `vcg_read` from the search transient and
their difference as `vcg_shift_mv`. The shift is set by the step of `in`
30 ns before the read and by the start of the bench, not by a drift. Over
samples 1 to 4 it is -0.28 to -0.34 mV at ss_hot, -0.20 to -0.25 mV at tt and
-0.40 to -0.45 mV at ff_hot (extracted core, runs `build/vcgfig_sshot`,
`build/vcgfig_tt` and `build/vcgfig_ff_hot`). The residual offsets at ss_hot
are unchanged by the added measurement (42.25, 30.02, 10.91 and 94.98 nA,
runs `build/base_sshot` and `build/vcgfig_sshot`).
