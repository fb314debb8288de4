# Trim DAC start-up set by the discharge of its unit gates

With `vcg` settled in about 1 us, the trim DAC's output still needed 2.6 us
at ss_hot to come within half an LSB (startup bench, schematic, run
`a2_sch_sshot`). After the ramp `vbp` starts at `vdd`, and the 2 uA of XMNPC
brought it down to 0.65 V only after 2 us, against its level of 0.641 V.

A PMOS pull-down on `vbp`, gated by a detector node that stays low until a
detector source reaches its sink, stopped at 0.69 V. A PMOS pulls its source
down only to one threshold (with body effect) above its gate, and with the
gate near `vss` that is above the level of `vbp` at ss_hot. The DAC then
settled in 2.0 us (run `a3_sch_sshot`).

The pull-down is now an NMOS, XMDN, driven from the detector node `dx`
through an inverter. XMDS (2/2 um on `vbp`, about 500 nA once settled)
works against four half-LSB fingers on `vbn` (250 nA), so XMDN turns off
once the units carry about half their current, and the sixteen diode units
bring `vbp` the rest of the way. In operation `dx` sits within 0.1 V of
`vdd` and the gate of XMDN at `vss`.

With XMDN 1 um long its leakage into `vbp` at ff_hot raised the DAC's output
at code 32 from 1120 nA to 1130 nA and moved the nominal offset to -397 nA,
against -378 nA for the landed design (startup and rin benches, ff_hot,
extracted core, runs `a5x_startup_ff_hot` and `a5x_rin_ff_hot`). At 4 um
it is -385 nA (run `a7x_rin_ff_hot`), and the DAC settles in 1.36 to
1.93 us over the four corners (startup bench, extracted core, runs
`a7x_startup_CORNER`), against 1.32 to 1.88 us at 1 um (runs
`a5x_startup_CORNER`). The remaining time is the diode's own time constant
on the unit gates.
