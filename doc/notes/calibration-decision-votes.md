# Calibration decisions by majority of three samples

## 1 Failure

With the shaped input noise injected, one of 40 samples of the `calibrate`
bench at ss_hot settled on code 39 and left 225 nA, while the same sample
without the noise settled on code 41 and left 15.9 nA. At ff_hot the worst
of 40 samples was 167 nA. A decision that the noise turns at an overdrive of
more than about 100 nA leaves more than 160 nA, because the search then ends
on the far side of that trial code and the residual is the overdrive plus
half an LSB.

## 2 Noise and settling of one decision

The noise that one decision sees was measured in scratch copies of the
`calibrate` deck with the code held at 32, `cal` and `round` high, `ical` set
to the trip and the injected noise as the bench sizes it (mismatch sample 1,
extracted core). The standard deviation of `b` over the transient, divided
by the transimpedance from `ical` to `b` (from a DC sweep of the same
deck), gives the noise at the input. The table below gives it with the
correlation of `b` between samples 50 and 100 ns apart. The transient was
12 us long at reltol=1e-3, and 8 us at reltol=1e-4 at ss_cold, where the
default tolerance stopped it at 1.81 us with a time step too small.

| Corner | Transimpedance | rms at `b` | rms at the input | Correlation, 50 ns | Correlation, 100 ns |
|---|---|---|---|---|---|
| tt | 8.45 kohm | 0.415 mV | 49.1 nA | 0.26 | 0.05 |
| ss_cold | 10.81 kohm | 0.472 mV | 43.7 nA | 0.31 | 0.13 |
| ff_hot | 6.25 kohm | 0.345 mV | 55.2 nA | 0.16 | 0.02 |
| ss_hot | 10.07 kohm | 0.453 mV | 45.0 nA | 0.33 | 0.09 |

A decision at 100 nA of overdrive is therefore turned at 1.8 sigma at
ff_hot and 2.2 sigma at ss_hot, so one in 30 to one in 75 of them is wrong.
The last decisions are taken at up to 1 LSB (bit 0) and 2 LSB (bit 1) of
overdrive, and each earlier bit doubles that range, so every bit can meet
an overdrive near 100 nA, the last ones most often.

The settling of `b` after each code step was read from the search of a
scratch `calibrate` deck with the noise source set to zero and the former
schedule of five cycles a bit (sample 1). The table below gives the part of
each step that is still unsettled 95 and 145 ns after the code changes,
counted at the input against the level at 245 ns. At ff_hot every step had settled within
5 nA at 145 ns.

| Bit and step | ss_hot, 95 ns | ss_hot, 145 ns | ss_cold, 95 ns | ss_cold, 145 ns |
|---|---|---|---|---|
| 4, 2 uA | 139 nA | 37 nA | 150 nA | 36 nA |
| 3, 1 uA | 65 nA | 17 nA | 74 nA | 19 nA |
| 2, 0.5 uA | 31 nA | 8 nA | 35 nA | 8 nA |
| 1, 0.25 uA | 15 nA | 4 nA | 17 nA | 4 nA |
| 0, 0.125 uA | 9 nA | 2 nA | 9 nA | 2 nA |

The time constant of `b` while `cal` is high is 35 to 40 ns at both slow
corners, so a larger calibration capacitor would not settle the steps of
bits 5 and 4 within the cycles that the 40-cycle limit leaves.

## 3 Fix

The MSB and bits 3 to 0 are now decided by the majority of three samples,
which the channel's flip-flop takes on consecutive clock edges, 50 ns apart,
where the noise at `b` is correlated by 0.33 at most. The samples of bits 3
to 0, whose steps are 1 uA or less, start at edge 2 of the bit, and those of
the MSB at edge 3. Bit 4 keeps one sample at edge 3, so the calibration
takes 39 cycles against the 40 of the specification, where it took 33. Its
trials (codes 16 and 48) lie 2 uA from mid-scale, where the untrimmed offset
of few channels falls. The table below gives the schedule.

| Bit | First sample | Samples | Cycles |
|---|---|---|---|
| 5 | edge 3 | 3 | 7 |
| 4 | edge 3 | 1 | 5 |
| 3 to 0 | edge 2 | 3 | 6 |

A Gaussian estimate with the figures of section 2, counting the unsettled
part of the first sample against the decision in half the cases, puts the
chance that one calibration leaves more than 160 nA at 0.4 % at ss_hot and
1.2 % at ff_hot with one sample a bit, and at about 0.1 % and 0.2 % with
this schedule. This is an estimate, not a measurement.

## 4 The MSB at ss_hot

Two earlier schedules each missed at ss_hot on the MSB (`calibrate` bench,
extracted core, runs stopped before ff_hot). The table below gives them.

| Schedule | Run | ss_hot samples | Worst residual |
|---|---|---|---|
| MSB one sample at edge 3, bit 4 three samples from edge 3 | `build/calibrate-40-attempt1` | 1 to 24 | 156.3 nA (sample 10, code 31) |
| MSB three samples from edge 1, bit 4 three samples from edge 3 | `build/calibrate-40-attempt2` | 1 to 36, no figure for 28 | 179.7 nA (sample 19, code 31) |

Without the injected noise, sample 10 settled on code 32 and left 18.0 nA.
Sample 19 settled on code 32 and left 40.6 nA in the first schedule, whose
MSB sample fell at edge 3. Both had the MSB cleared at 80 to 100 nA of
overdrive. In the search without
noise of sample 1 at ss_hot, `b` still fell by 0.10 and 0.07 mV (about 10
and 7 nA at the input) over the two cycles after the MSB's edge 3, so the
early MSB samples of that bench read high by some tens of nA, which adds to
the noise in the same direction. The bench releases reset 100 ns after its
operating point, while the bias still drifts (design review R5.6). The MSB
samples now start at edge 3, where that drift is smallest within the 40
cycles.

## 5 Result

With the schedule of section 3, 40 samples of the `calibrate` bench at
ss_hot and ff_hot (the `signoff sim` command of `make calibrate-40` on
three cores, run `build/calibrate-40`) and 20 samples at tt and ss_cold
(runs `build/calibrate-20-tt` and `build/calibrate-20-ss_cold`) gave the
figures below, on the extracted core with the other blocks schematic and a
0.5 ns longest step of the search. At ss_hot samples 21 and 28 gave no
figure, because their operating points failed as before (the open item on
the operating-point fallback). A run of the same schedule with the 1 ns
step gave the same code and residual on every sample that both finished.

| Corner | Worst residual, samples 1 to 20 | Worst residual, 40 samples | Above 80 nA |
|---|---|---|---|
| tt | 128.1 nA (sample 7) | | 3 of 20 |
| ss_cold | 75.9 nA (sample 15) | | 0 of 20 |
| ff_hot | 113.1 nA (sample 8) | 128.1 nA (sample 17) | 7 of 40 |
| ss_hot | 109.8 nA (sample 3) | 109.8 nA (sample 3) | 5 of 38 |

Samples 10 and 19 at ss_hot now settle on code 32 and leave 18.0 and
40.6 nA. The untrimmed offsets are those of the former schedule, because
they come from the DC sweeps.

The search transient of `calibrate` grew from 1.78 to 2.08 us. Run by hand
from the same folder at the same time, tt sample 1 took 88 s of CPU with
the former schedule and deck and 105 s with this one, so the 80 runs of CI
take about a fifth more.

## 6 With the six-unit stage 1

The votes were sized on the two-unit stage 1 with its 3 um load resistor.
With the six-unit stage 1 and the 3.5 um resistor (design note on the
untrimmed offset beyond the trim), 40 samples of `make calibrate-40` on the
merged sources (extracted core) gave a worst residual of 109.5 nA at ss_hot
(sample 13, 4 of 38 samples above 80 nA) and 111.8 nA at ff_hot (sample 10,
8 of 40 above 80 nA). At ss_hot samples 36 and 37 gave no figure, and
samples 21 and 39 gave a residual but no untrimmed offset (the open item on
the operating-point fallback).
