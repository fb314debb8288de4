# First planted delay fault left no figure

The first planted fault for the `delay` row drew stage 1's load PMOS 7 um long
instead of 0.7 um. That moved the chain's trip outside the bench's sweep, so
the run stopped with no figure rather than a missed one, which does not count
as a catch. The planted fault is now a load resistor on `b` drawn 70 um long
instead of 7 um. It leaves the trip where it is and gives 27 ns at tt (`delay`
bench on a patched copy, extracted core).
