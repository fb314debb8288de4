# Untrimmed offset record without a figure at ss_hot

The first 40-sample run of the `untrimmed` bench at ss_hot gave no figure on
samples 21 and 39 (run `build/var/t6r/build/o_rest`, extracted core). The
coarse sweep at code 32 converged, but the operating point at the start of
the fine sweep did not. Gmin stepping, source stepping and the transient
fallback all failed ("timestep too small", trouble at `ith_ref`, singular
matrix at `vref`). The bench then solved with KLU, as the `calibrate` bench
does.

With the default solver both samples converged and gave 502 and 1031 nA.
Starting the fine sweep 100 nA earlier with KLU gave the same figures, so
the failure lies in the operating point and not in the circuit. The bench
now uses the default solver, which costs little in a DC sweep.
