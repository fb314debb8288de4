# DAC loop bench at a fixed level of in

The DAC loop bench first held `in` at 0.38 V at every corner, and was then
run at both 0.22 V and 0.38 V, the two ends of the channel's level of `in` at
the trip over the corners. At ss_cold the 0.22 V run gave a fixed-sink error
of 0.72 LSB against 0.25 LSB (whole sign-off run, schematic DAC), because
the sink's cascode leaves saturation there. The channel never holds `in` at
0.22 V at ss_cold, where it sits near 0.36 V, so that case judged a level
that the channel does not reach.

The bench now sets the level with a copy of M1 at the 20 uA that M1 carries
at the trip, buffered onto the 3 kohm source. Each corner then runs at its
own level: 0.361 V at ss_cold and 0.232 V at ff_hot, where the sink error is
0.001 and 0.161 LSB (`signoff sim` of the `dac_loop` bench, schematic DAC).
