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
