# Shunt compensation too large at ff_hot

The first compensation of the column shunt was 16 LSB (2.0 uA), the shunt's
current at 0.4 V. On the new core `v(in)` is only 0.23 V at ff_hot, where the
shunt draws 1.17 uA, and the nominal offset came out at -1.25 uA (`rin` bench,
extracted core). Over the corners the shunt draws 1.17 to 1.79 uA, and the
core's own systematic offset moves the other way. The compensation is now 9 LSB
(1.125 uA), which centres the trim range. The nominal offset at ff_hot stays
just outside 0.5 uA.
