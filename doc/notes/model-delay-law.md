# Fit of the model's delay law

The model's first delay law was T0 + Q/|overdrive|, fitted by least squares
to steps of 0.2 to 5 uA that each start 1.2 uA on the other side of the
trip. The model bench met the 1 uA step within 8.9 to 9.8 % at the three
corners (model bench, extracted core), but the law missed its own fitted
points by up to 23 % (fit_error_pct). It was fast at 0.5 to 1 uA and slow at
5 uA, so it read about 9 % low on the 1 uA step at every corner.

The measured delays follow the charging of `b` from the level that the
starting overdrive left. `b` is held by the 20 kohm load, so it behaves as a
first-order node, and a step from i0 to i1 crosses the trip after
tau ln((i0 - i1) / -i1), which for these steps is tau ln(1 + 1.2 uA/|overdrive|).
The model now keeps the level of `b` as a state that relaxes towards the net
current, solves the crossing time in closed form at every change of the
input, and adds the gain chain's delay T0. The bench fits T0 and tau for each
edge. At tt it gave T0 of 2.69 and 2.73 ns, tau of 5.04 and 4.98 ns, a worst
fit error of 3.4 % and 1.7 % on the 1 uA step (`signoff sim` of the model
bench at tt, extracted core).
