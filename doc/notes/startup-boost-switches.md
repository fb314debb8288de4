# Start-up boost that drove the amplifier's own mirrors

The first boost used the detector node `sx` to pull the amplifier's diode
node `oa` down through one NMOS, so that XMOE would carry more. It made
`vcg` no faster (0.60 V at 6 us at ss_hot and 0.65 V at ss_cold, startup
bench, schematic, runs `a1_sch_sshot` and `a1_sch_sscold`). With `br` near
`vdd`, XMOA conducted backwards from `ot` into the pulled-down `oa`, so XMOB
and, through its mirrors, XMOH were turned on as well, and XMOH cancelled
most of XMOE's extra current.

A second NMOS gated by `sx` held `og` at `vss`, so XMOH was off during the
boost, and `vcg` settled in 0.7 to 1.6 us (startup bench, schematic, runs
`a4_sch_CORNER`). At ff_hot, however, both switches leaked with `sx` at
0.105 V in operation. That moved `vcg` from 0.4321 V to 0.4353 V and the
nominal offset at code 32 from -378 nA to +342 nA (rin bench, ff_hot,
extracted core, run `rin_ext_ffhot`, against the landed design in run
`base_rin_ffhot`), and the saturation margin from 3.1 mV to 1.2 mV
(saturation bench, ff_hot, run `sat_ffhot`).

The boost now sources current into `vcg` from a PMOS, XMSP, whose gate an
inverter drives from `sx`. In operation the gate sits at `vdd`, `vcg` at
ff_hot is 0.4321 V again (rin bench, ff_hot, extracted core, run
`a5x_rin_ff_hot`), and the saturation margin there is 3.1 mV (saturation
bench, ff_hot, run `a6x_saturation_ff_hot`).
