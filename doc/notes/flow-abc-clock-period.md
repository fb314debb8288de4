# Synthesis took a clock period of zero

The ihp-sg13g2 platform of ORFS finds the clock period for ABC by running sed
over the SDC, looking for `set clk_period` or a number after `-period`. The
FSM's SDC gives the period through the Tcl variable `period`, which neither
pattern reads. In a synthesis-only run of the flow without an explicit period
(ORFS `synth` target into a scratch folder), Yosys logged "Setting clock period
to 0" and ABC ran with `-D 0`, a delay target of zero. On this FSM the netlist
came out identical to the one synthesised for 50 ns (the same checksum of
`1_2_yosys.v`), so nothing showed the fault downstream. The flow configuration
now sets `ABC_CLOCK_PERIOD_IN_PS` to 50000, which the platform leaves alone
once it is defined.
