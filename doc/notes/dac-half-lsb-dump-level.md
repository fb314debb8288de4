# Trim DAC half-LSB sink starved on the dump side

Once the half-LSB sink was steered to the dump node instead of opened, the two
keep-alive units left that node at 0.21, 0.28 and 0.10 V at code 63 (tt,
ss_cold, ff_hot). The source of the sink's cascode sits at 0.18, 0.25 and
0.08 V there, so the cascode was in triode, `xhalf` still moved by up to
37 mV on every change of `round`, and at ff_hot the sink drew 57.7 nA from the
dump node against 63.4 nA from `in` (operating-point runs of the DAC alone,
plain ngspice, schematic). More units raise the node, but at code 0 it must
stay below about 0.47 V at ss_cold so that the dump switches still pass the
larger bits, and each unit adds gate capacitance to `vbp`, the slowest node
at power-up.

One cascoded PMOS source of 4 um by 1 um now feeds about 1.6 uA into the dump
node. At code 63 the node sits at 0.29, 0.35 and 0.20 V, about 90 mV above
the cascode's source, and the sink draws 62.3, 62.1 and 62.6 nA from it
against 62.3 to 63.6 nA from `in`. At code 0 the node sits at 0.41, 0.47 and
0.35 V (same runs, tt, ss_cold, ff_hot).

With the sink steered, the current into `in` at code 32 is within 0.1 nA of
its final value 50 ns after `round` falls at tt, against 59 nA with the sink
opened (transient of the DAC alone with `in` held at 0.38 V, plain ngspice,
schematic).
