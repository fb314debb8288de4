# Noise flipping calibration decisions at ss_cold

With the input noise injected during calibration (a seeded Gaussian current
at 16 pA/rtHz), 3 of 20 samples at ss_cold left 233, 252 and 272 nA, all about
2 LSB on the high side with codes in the middle of the range (calibrate bench,
extracted core, sign-off run before this change). Sample 12 run again without
the injected noise settled on code 33 and 28 nA instead of code 31 and 272 nA,
so the noise had flipped its bit-1 decision. A flipped bit leaves up to its
own weight when the true offset lies close to that bit's threshold.

The gain stage now switches 0.5 pF onto `b` through a transmission gate while
`cal` is high. This slows `b` about tenfold during calibration, so each
decision sees about a third of the noise, and it still settles within the
145 ns of each bit. The switch opens at release, when `b` returns to its full
bandwidth for the decisions. While `cal` is low the capacitor is held at vss
by an NMOS, because a floating plate made the operating point of the `rin`
bench fail at ss_cold in the sign-off run. Holding it at `vref` instead loaded
the far end of the load resistor and raised the delay at ff_hot from 6.9 to
8.7 ns (`delay` bench, extracted core).
