# Gain chain tripping away from its replica level

At ff_hot the chain tripped with `b` 36 mV above the replica level of stage 1,
so 0.72 uA flowed in the load resistor at the decision and added to the
offset. Stage 2 was smaller and tripped elsewhere, and stage 3 was a CMOS
inverter with its own trip. Stages 2 and 3 are now copies of stage 1, so at
b equal to the replica level every ratioed stage sits at that level too, and
only the CMOS stage 4's trip remains, divided by three stage gains. `b` now
trips within 0.7 mV of the replica level at every corner (operating points,
schematic). The copies cost about 0.8 ns of delay at ss_cold against small
fast stages.
