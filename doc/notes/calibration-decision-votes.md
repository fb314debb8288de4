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

The settling of `b` after each code step was read from the same search
without noise (sample 1). The table below gives the part of each step that
is still unsettled 95 and 145 ns after the code changes, counted at the
input against the level at 245 ns. At ff_hot every step had settled within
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

Every bit is now decided by the majority of three samples, which the
channel's flip-flop takes on consecutive clock edges, 50 ns apart, where the
noise at `b` is correlated by 0.33 at most. The first sample of bit 4 is
taken at edge 3 of the bit, and those of bits 3 to 0, whose steps are 1 uA
or less, at edge 2. The MSB trial stands from reset, so its samples start at
edge 1 and the MSB keeps its five cycles. The calibration takes 39 cycles
against the 40 of the specification, where it took 33. The table below gives
the schedule.

| Bit | First sample | Samples | Cycles |
|---|---|---|---|
| 5 | edge 1 | 3 | 5 |
| 4 | edge 3 | 3 | 7 |
| 3 to 0 | edge 2 | 3 | 6 |

A first version kept one sample at edge 3 for the MSB. Its samples 1 to 23
at ss_hot left at most 156.3 nA (sample 10, `calibrate` bench, extracted
core, run `build/calibrate-40-attempt1`, stopped there), the same figure as
before the change. Sample 10 without the injected noise settled on code 32
and left 18.0 nA, so the noise had turned the MSB decision at about 80 nA
of overdrive. With one sample at the same edge, the same noise turned it
again.

A Gaussian estimate with the figures of section 2, counting the unsettled
part of the first sample against the decision in half the cases, puts the
chance that one calibration leaves more than 160 nA at 0.4 % at ss_hot and
1.2 % at ff_hot before the change, and at 0.07 % and 0.14 % after it. This
is an estimate, not a measurement.
