# Column bench source too slow for the delay bench

The first bench column source copied the large, high-impedance mirror of the
threshold and calibration currents. Its gate node took about 5 ns to follow a
step of the reference, so the overdrive at `in` built up slowly and the
measured delay held several nanoseconds of the bench itself.

The column source now has its own small mirror (`tb_isource_fast`, 3 um by
0.5 um devices), which settles in about 1 ns. Its output resistance is lower
(about 25 Mohm at 10 uA and a few Mohm at 20 uA), which is negligible beside
the column's own 200 kohm shunt. The threshold, calibration and bias currents
keep the slow source of more than 20 Mohm.
