# Crossing time truncated on integer samples

The first run of the curve tests (`tclsh tests/plots/test_plots.tcl`) found
the crossing of a rising line through 1 at 0 instead of 0.5. Tcl's `expr`
divides integers as integers, and the test's samples were typed as whole
numbers. ngspice always writes floating-point values, so no plot was wrong,
but an integer table would have moved every delay and trip to a sample
point. Every interpolation and slope now divides in double precision. The
same run found that the slope accepted a repeated x, which is now refused.
