# Trim DAC start-up set by the discharge of its unit gates

With `vcg` settled in about 1 us, the trim DAC's output still needed 2.6 us
at ss_hot to come within half an LSB (startup bench, schematic, run
`a2_sch_sshot`). After the ramp `vbp` starts at `vdd`, and the 2 uA of XMNPC
brought it down to 0.65 V only after 2 us, against its level of 0.641 V.

A PMOS pull-down on `vbp`, gated by a detector node that stays low until a
detector source reaches its sink, stopped at 0.69 V, because its gate at
`vss` leaves it one threshold (with body effect) above `vss`, which at
ss_hot is above the level of `vbp`. The DAC then settled in 2.0 us (run
`a3_sch_sshot`).

The pull-down is now an NMOS, XMDN, driven from the detector node `dx`
through an inverter. XMDS (2/2 um on `vbp`, about 500 nA once settled)
works against four half-LSB fingers on `vbn` (250 nA), so XMDN turns off
once the units carry about half their current, and the sixteen diode units
bring `vbp` the rest of the way. In operation `dx` sits within 0.1 V of
`vdd` and the gate of XMDN at `vss`. The DAC settles in 1.32 to 1.88 us over
the four corners (startup bench, extracted core, runs
`a5x_startup_CORNER`). The remaining time is the diode's own time constant
on the unit gates, about 0.3 us at ss_hot.
