# First calibration decision biased at ss_hot

Over seeds 1 to 20 of the `calibrate` bench at ss_hot, 7 samples settled on
code 31 and none on 32, and seeds 1, 14 and 6 left 173, 167 and 142 nA
(extracted core, before this change). At ff_hot codes 31, 32 and 33 came
about equally often. While `cal` was low the calibration capacitor was held
at vss. When `cal` rose, it took `b` down to 0.49 V and `vref` to 0.57 V,
and both nodes crept back for about 300 ns. The MSB decision was taken while they
still moved, with `vref` about 2 mV above its final level, so it read high.

The capacitor is now held at `vpre` while `cal` is low, through a
transmission gate. `vpre` is a one-unit diode-connected copy of stage 1, so
it sits at the replica level, where `b` rests at the trip. When `cal` rises,
`b` moves only by its own offset from the trip and settles with the
calibration RC of about 25 ns at ss_hot. The load resistor's far end
(`vref`) carries nothing extra, because holding the capacitor at `vref` had
cost 1.8 ns of delay at ff_hot. The diode draws about 9 uA at tt.

## Switch width

With the precharge in place and the 1.4 pF capacitor behind the landed
1u/0.5u transmission gate, seeds 1 to 14 of the `calibrate` bench at ss_hot
settled on codes from 24 to 44 with no pile-up at 31, but seeds 12, 9, 3
and 5 left 176.5, 167.2, 134.2 and 128.5 nA (extracted core, run
`build/speed/f_calibrate_ss_hot`, stopped after 14 samples). Each of them is
one wrong decision at an overdrive of 65 to 124 nA, in both directions. The
resistance on `b` had fallen from 47 to 16 kohm while the switch kept its
width. By estimate the gate has about 10 kohm at ss_hot, where its NMOS half
has little overdrive near 0.66 V, so above the corner of the switch and the
capacitor (about 10 MHz) the injected noise reached `b` with little
filtering. This cause is an estimate, not a measurement. The untrimmed offset over the same
14 samples had a mean of 355 nA and a sigma of 913 nA (mean plus three sigma
3093 nA against 3544 nA).

Both halves of the switch were widened to 4 um, keeping the 0.5 um length.
With the capacitor precharged at `vpre`, the off switch sees almost no
voltage across it, so the leakage that set the length at ff_hot is no
longer a concern.

Seeds 1 to 12 at ss_hot then gave the codes and residuals below (extracted
core, run `build/speed/sw4_calibrate_ss_hot`).

| Seed | Code | Residual | Seed | Code | Residual |
|---|---|---|---|---|---|
| 1 | 44 | -8.7 nA | 7 | 42 | 59.0 nA |
| 2 | 25 | 47.8 nA | 8 | 37 | 29.7 nA |
| 3 | 37 | 7.1 nA | 9 | 24 | -167.3 nA |
| 4 | 26 | -25.8 nA | 10 | 25 | 40.7 nA |
| 5 | 32 | -128.5 nA | 11 | 31 | 50.8 nA |
| 6 | 38 | -12.7 nA | 12 | 42 | 73.6 nA |

Seeds 3 and 12 now settle on the right code. Seeds 5 and 9 keep their wrong
decision and residual, to 0.1 nA, so those two are not set by the switch.
Seed 5 is the MSB decision at an overdrive of about 65 nA and seed 9 the
bit-3 decision at about 95 nA, and both keep a bit that the offset would
clear. The worst residual,
167.3 nA, is within the 200 nA limit with less margin than intended, and
seeds 13 to 20 were not run on this version. The mean plus and minus three
sigma of the untrimmed offset over these 12 samples was -2565 to 3098 nA
against 3544 nA.
