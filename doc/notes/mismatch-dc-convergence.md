# DC sweeps failing on some mismatch samples

Two of ten mismatch samples of the calibrate and drift benches at tt stopped
at the first point of the DC sweep after `reset` ("Transient op failed,
timestep too small", trouble with node `ith_ref`). The bench sources pull
their reference current out of a PMOS diode node with an ideal sink, and
Newton started that node far from its solution. A `.nodeset` of the three
reference nodes at vdd - 0.6 V in the bench rig fixed both samples, and the
sweeps converged.
