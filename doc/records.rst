========================
tekcmp records on model
========================

1 Method
========

Records too long for CI run on the real-number model (``make records``).
Each corner's model parameters are read from the ``model`` bench of a whole
sign-off run, and the untrimmed offset's mean and sigma from the 20
``calibrate`` samples of the same run. The record below used the sign-off
run of a fresh clone with ``.ci/run`` on 2026-12-25 (commit e8c9547), with
``make records SIGNOFF_RUN=<that run's build/signoff/tekcmp>``.

The residual record draws 1000 untrimmed offsets from a normal distribution
with that mean and sigma (fixed seeds 1, 2 and 3 for tt, ss_cold and
ff_hot). Each draw enters as a shift of the threshold current, which the
calibration cannot tell from an offset of the core. The FSM then calibrates
the model, and the trip after release is found by bisection on ``dout``,
5 us a step, to 0.2 nA. The transfer record sets each code with ``cal`` and
``round`` low and finds the trip the same way.

The model holds neither noise nor the DAC's mismatch, so the residual here is
what the quantisation and the comparator's delay leave. The transistor runs
with the calibration noise injected reach 135.3 nA on the same 20 samples at
ff_hot (datasheet, electrical characteristics).

2 Results
=========

The results are listed below. No draw missed the 200 nA limit.

======================================  =========  =========  =========
Figure                                  tt         ss_cold    ff_hot
======================================  =========  =========  =========
Untrimmed offset, mean of 20 samples    41 nA      322 nA     -396 nA
Untrimmed offset, sigma of 20 samples   669 nA     637 nA     703 nA
Draws                                   1000       1000       1000
Residual offset, worst draw             62.9 nA    61.8 nA    64.5 nA
Draws above 200 nA                      0          0          0
Draws settled on code 0 or 63           0          0          0
Trim step of the model                  125.66 nA  123.82 nA  129.21 nA
Trim step, end points of the transfer   125.66 nA  123.82 nA  129.22 nA
Worst differential error                0.001 LSB  0.001 LSB  0.001 LSB
Worst integral error                    0.001 LSB  0.001 LSB  0.001 LSB
======================================  =========  =========  =========

The worst draws lie at half an LSB, the quantisation, within the
bisection's resolution. The transfer's errors are those of the bisection,
since the model's DAC is linear by its equation.
