# tekcmp

tekcmp is a self-calibrating current comparator channel for the analog
compute-in-memory columns of an inference accelerator, on IHP SG13G2 `sg13_lv`
devices. It decides whether a column's summed cell current exceeds a 10 uA
threshold, runs from one supply of 1.08 to 1.32 V over 0 to 100 C, and trims
its own offset at start-up with a 6-bit successive-approximation search.

The comparator is a common-gate current comparator. A diode-connected NMOS
(M1) holds the column node `in` at low impedance, a wide common-gate NMOS (M2)
with its source on `in` turns the current difference into a swing on node
`b`, and a cascoded PMOS current source (M3, 20 uA) loads it. Node `b` is tied
through a 12 kohm poly resistor to a four-unit replica of the first gain
stage, which keeps it within tens of millivolts of the trip, so both cascodes
stay saturated. Three ratioed stages and one CMOS stage square `b` into `cmp`,
which a kit flip-flop samples into `dout`. A replica of M1, M2, M3 and
their cascodes sets the common-gate bias `vcg`. A small amplifier holds the
replica's upper node at the trip level of a copy of the first gain stage, so
the replica sees the drain voltages of the real stage at the decision. A
wide-swing cascode mirror draws the threshold from `in`, and a bipolar trim
DAC in 125 nA steps cancels the column shunt's current and the comparator's
own offset. A start-up boost in the bias generator and a pull-down in the
trim DAC bring the bias and the DAC to their levels within 2 us of the
supply ramp.

The core (comparator stage, threshold mirror and bias generator) is drawn by
`layout/tekcmp_core.py` in common-centroid with dummies, and every bench
simulates its extracted netlist. The trim DAC, the calibration switch and the
gain stage stay schematic.

## 1 Block diagram

```
          ith --> refmirror ------+ sinks 10 uA                       vdd
                                  |                                    | M3 20 uA, M3C
 column ------------------------- in --> M1 (diode)                    b --+--> gain (4 stages) --> cmp --> DFF --> dout
 (0-20 uA || 200 kohm || 100 fF)  |                                    |   |
          ical --> calsw ---------+       M2 source on in, gate vcg    M2C  +-- 12 kohm -- stage-1 replica
          trimdac ----------------+ (c - 23) x 125 nA, half-LSB round sink
          ibias --> biasgen --> vbp, vbpc, vcg (replica loop), vcn, vcas, ibn
  tekcmp_cal_fsm (SystemVerilog): rst_n, clk, dout --> cal, round, code[5:0], col_en, done
```

The trim current of code c is (c - 31.5) x 125 nA about the offset-binary
zero, as the search expects. The DAC's fixed sink is 23 LSB, 8.5 LSB
(1.0625 uA) smaller than that zero, which stands for the middle of the column
shunt's current over the corners, so the net current into `in` is (c - 23) LSB
with `round` low and half an LSB less with `round` high.

Each block is one hand-written SPICE subcircuit in `spice/`, and the FSM is
`rtl/tekcmp_cal_fsm.sv`. A real-number model of the channel for chip-level
simulation is `model/tekcmp_channel.sv`, and the datasheet is
`doc/datasheet.rst`. The blocks are listed below.

| Block | Cell | Contents |
|---|---|---|
| Comparator stage | `tekcmp_cgc` | M1, M2, M2C, M3C, M3 |
| Threshold mirror | `tekcmp_refmirror` | wide-swing cascode NMOS mirror, 1:1 |
| Bias generator | `tekcmp_biasgen` | self-biased NMOS and PMOS cascode references on rppd, replica of the comparator stage with its amplifier, 5 pF compensation and start-up boost, cascode gates, `ibn` for the DAC |
| Core | `tekcmp_core` | the three blocks above, drawn |
| Calibration switch | `tekcmp_calsw` | transmission gates steering `ical` to `in` or to a dump diode |
| Trim DAC | `tekcmp_trimdac` | 63 PMOS unit sources in six binary bits, 23 LSB regulated sink, steered half-LSB round sink, regulated PMOS feed, start-up pull-down on the unit gates |
| Gain stage | `tekcmp_gain` | three ratioed stages (stage 1 of six units) and one CMOS stage, four-unit stage-1 replica and 12 kohm load resistor on `b`, 1.4 pF MIM switched onto `b` while `cal` is high and held at a replica level while it is low |
| Channel | `tekcmp_channel` | all of the above, `sg13g2_dfrbpq_1`, `sg13g2_buf_1` on every FSM input |
| Calibration FSM | `tekcmp_cal_fsm` | two-stage reset synchroniser (the settling at code 32), the MSB in seven cycles and bits 3 to 0 in six on the majority of three samples, bit 4 in five on one sample, release: 39 cycles |
| Channel model | `model/tekcmp_channel.sv` | real-number SystemVerilog model, parameters from the `model` bench's block runs |

## 2 Results

The figures below come from `signoff run signoff/tekcmp.toml` in a fresh-clone
run of `.ci/run` on 2026-12-26 (commit 891d04d, SIGNOFF PASS for this
configuration and SIGNOFF OPEN for the core's own, whose open rows are the
rule script's), with the core extracted from its drawn layout and the trim
DAC, calibration switch and gain stage schematic. Offsets under mismatch use
20 fixed-seed samples at each corner, and `calibrate` injects the channel's
input noise during calibration, shaped as `.noise` gives it at the four
corners. One analysis reached its operating point by ngspice's transient
fallback: the first point of the untrimmed-offset sweep of `calibrate` at
ss_hot, sample 16, whose figures equal those of a run without it. The datasheet (`doc/datasheet.rst`) gives the
same figures with the main curves, the model's parameters and the pins.

| Row | Limit | tt | ss_cold | ff_hot | ss_hot | Bench |
|---|---|---|---|---|---|---|
| Wrong decisions after calibration | 0 | 0 | 0 | 0 | 0 | `channel` |
| Calibration cycles | at most 40 | 39 | 39 | 39 | 39 | `channel` |
| Supply power while comparing | at most 400 uW | 340.4 uW | | | | `channel` |
| Residual after a real power-up | at most 200 nA | 26.2 nA | 41.3 nA | 9.5 nA | 58.8 nA | `channel` |
| Bias and trim DAC settled after the supply reaches 1.08 V, 200 ns ramp | at most 4 us | 1.49 us | 1.64 us | 1.48 us | 1.84 us | `startup` |
| The same after 1.08 V and the ramp's end, 20 us ramp | at most 2 us | 0 | 0 | 0 | 0 | `startup` |
| Residual offset, worst of 20 samples | at most 200 nA | 97.9 nA | 123.9 nA | 111.8 nA | 109.5 nA | `calibrate` |
| Untrimmed offset, shunt and its compensation included | reported | -784 to 1497 nA | -559 to 1632 nA | -1066 to 1490 nA | -557 to 1288 nA | `calibrate` |
| Untrimmed offset, mean plus and minus 3 sigma | within 3544 nA | -1711 to 2202 nA | -1285 to 2242 nA | -2588 to 2323 nA | -1366 to 1860 nA | `calibrate` |
| Converge low and high, residual | at most 200 nA | 2.1, 1.6 nA | 1.0, 0.9 nA | 3.7, 2.8 nA | 2.0, 1.3 nA | `converge` |
| Converge low and high, codes | at most 3, at least 60 | 1, 62 | 1, 62 | 1, 62 | 1, 62 | `converge` |
| Trim step | 119 to 131 nA | 125.7 nA | 123.8 nA | 129.5 nA | 124.4 nA | `converge` |
| Drift from 27 C to 0 C and 100 C, worst of 10 samples | at most 1 uA | 0.25 uA | | | | `drift` |
| Shunt's share of the drift, 10 samples | reported | -0.18 to -0.17 uA | | | | `drift` |
| Delay, 0.8 uA past the trip, worst edge | at most 10 ns | 5.88 ns | 6.93 ns | 5.70 ns | 8.10 ns | `delay` |
| DC input resistance | at most 10 kohm | 1.37 kohm | 1.29 kohm | 1.63 kohm | 1.72 kohm | `rin` |
| Nominal offset at code 32, shunt counted | within 500 nA | 84.8 nA | 346.6 nA | -333.0 nA | 131.6 nA | `rin` |
| `vcn` below `vdd` | at least 0.2 V | 0.443 V | 0.205 V | 0.716 V | 0.285 V | `rin` |
| Saturation margin of the matched devices | at least 0 V | 19.9 mV | 31.9 mV | 3.1 mV | 22.7 mV | `saturation` (DC, schematic devices) |
| Replica loop overshoot | at most 10 % | 0.004 % | 0.005 % | 0.061 % | 0.066 % | `replica_loop` |
| DAC sink and feed loop overshoot | at most 10 % | 0.02, 0.63 % | 0.03, 0.64 % | 0.01, 0.96 % | 0.01, 0.93 % | `dac_loop` (schematic) |
| DAC fixed sink error | at most 0.25 LSB | 0.009 LSB | 0.001 LSB | 0.161 LSB | 0.014 LSB | `dac_loop` (schematic) |
| Input-referred noise, estimate from `.noise` | reported | 89.3 nA | 76.1 nA | 110.7 nA | 79.9 nA | `noise` |
| Model against transistors, 1 uA step delay | at most 25 % | 1.2 % | 1.7 % | 2.2 % | 0.6 % | `model` |
| Trim step taken by the model, codes 16 and 48 | 119 to 131 nA | 125.7 nA | 123.8 nA | 129.5 nA | 124.4 nA | `model` |
| FSM benches alone and around the model, failed checks | 0 | 0 | | | | `fsm`, Icarus |
| FSM outputs unknown after reset | 0 | 0 | | | | `fsm`, Icarus |
| FSM routed, detailed-route violations | 0 | 0 | | | | `flow`, ORFS |
| FSM setup slack, worst of slow and fast, 5 % derate | at least 0 ns | 36.37 ns | | | | `flow`, routed parasitics |
| FSM hold slack, worst of slow and fast, 5 % derate | at least 0 ns | 0.119 ns | | | | `flow`, routed parasitics |
| Routed FSM netlist around the model, failed checks | 0 | 0 | | | | `flow`, kit cell models without timing |
| Core area | reported | 19427 um2 | | | | layout |

The drawn core passes the kit's DRC and LVS (`signoff run signoff/tekcmp_core.toml`),
and its input resistance alone, with `b` loaded by the gain stage, is the row
`core_input_resistance` there. The four planted faults (a load resistor of
the gain stage ten times too long, a unit missing from the trim DAC's PMOS diode, a
floating dummy gate in the layout, and an FSM that releases after the fifth
bit) are each caught by the row they name. Rows that are not met, and parts
that are not built yet, are listed with their reasons in `signoff/pending`.
The records on the model outside CI are in `doc/records.rst`, the corner
crossings in `doc/crossings.rst`, and the review findings with their fixes in
`doc/design_review.rst`.

## 3 Use

The channel bench at the typical corner (power-up, calibration with the FSM
in co-simulation, 22 decisions, then a trip sweep at the settled code) is the
main job:

    make channel

The tests build everything from source, including the core's GDS, run the
FSM's Icarus test, the tests of the measurement scripts, the rule script's
tests and the drawn core's rule figures, and then the sign-off on every
configuration in `signoff/`, which also runs the model bench, the FSM benches
and the FSM's flow:

    make test

A whole `.ci/run` from a fresh clone, with an empty HOME, took 22 min 57 s
on 8 cores and 166 min 17 s of CPU time, user plus sys as `time` prints it
for the whole run (run of 2026-12-26 named in section 2). The budget is 25
minutes on 8 cores and 180 CPU-minutes, so that a 2-core machine finishes
within 120 minutes. Fresh-clone runs of commits 0600d85, 04dce1b and
c21c80f on 2026-12-27, whose circuits and benches equal those of that run,
missed it with 38 min 28 s on 8 cores and 283 min 26 s of CPU time, 36 min
47 s and 264 min 30 s, and 39 min 22 s and 284 min 48 s, for the same
sign-off result. The same decks ran at different speeds on this host, and
what slowed them was not found. The miss stays in the pending list. The 80
`calibrate` runs took two thirds of the CPU time in the run of 04dce1b, and
the design notes on the benches' run time and on the CI run time over its
budget give the cost of each bench and the attempts to cut it.

`rst_n` must stay low until 3 us after the supply reaches 1.08 V, with
`ibias` present, and until the supply has ended its ramp. The bias and the
trim DAC settle within 2 us of that moment at every corner, on a 200 ns and
on a 20 us ramp (`vcg` within 0.2 mV, the DAC within half an LSB, rows
`startup_time` and `startup_slow_ramp` of the `startup` bench, extracted
core), so the release keeps at least 50 % margin. The `channel` bench
releases `rst_n` by that rule.

Other targets are listed below.

| Target | What it does |
|---|---|
| `make layout` | draws the core into `build/layout/tekcmp_core.gds` |
| `make rtl` | compiles the FSM for co-simulation and its Icarus test |
| `make plots` | remakes the committed plots in `doc/plots/`: the drawn core, and the datasheet curves (delay against overdrive, trip transfer, trim transfer, offset against temperature, input resistance) from `signoff sim plots/plots.toml` runs on the extracted core, outside CI (about 16 CPU minutes on two cores); the residual offset plot reads the last sign-off run's table, so `make signoff` must run first |
| `make flow` | takes the calibration FSM through the stock OpenROAD flow into `build/flow/` and prints its route violations, worst slacks and the routed netlist's bench failures |
| `make records` | residual offset over 1000 draws and the full trim transfer on the model at each corner, with parameters and offset spread from a whole sign-off run (`SIGNOFF_RUN`, default `build/signoff/tekcmp`), a record outside CI (see `doc/records.rst`) |
| `make crossings` | runs each block's shortest bench at six corner crossings, a record outside CI (see `doc/crossings.rst`) |
| `make dac-dnl` | trim DAC linearity over 10 mismatch samples at tt, outside CI |
| `make calibrate-40` | residual and untrimmed offset over 40 mismatch samples at ss_hot and ff_hot (`CALIBRATE_CORNERS`), a record outside CI |
| `make offset-40` | untrimmed offset at code 32 over 40 mismatch samples at every lock corner, a DC record outside CI (`offset/offset.toml`), printing each corner's sigma and mean plus and minus 3 sigma against the design aim of 3 uA |

## 4 Tools

The project needs ngspice 45 with XSPICE `d_cosim`, Icarus Verilog 13, GNU
make, tclsh, KLayout with the kit's PCells, Python 3 with KLayout's `klayout`
module (from PyPI, installed by `.ci/run` where it is missing), the IHP SG13G2
kit under `$PDK_ROOT`, the OpenROAD flow scripts under `$FLOW_HOME` with
OpenROAD and Yosys, and `signoff`, the sign-off command installed on this
machine. `make plots` also needs gnuplot with a PNG terminal (Debian's
`gnuplot-nox`), which CI does not use.

`signoff run` ends with one verdict line. Only `SIGNOFF PASS` means
signed off. `SIGNOFF OPEN` means that every failing item is listed in
`signoff/pending`, and `SIGNOFF FAIL` fails CI.

Measurements are `meas` statements inside the ngspice decks in `benches/`,
except in the command benches. The `model` bench (`benches/model/`) runs the
channel's blocks at the corner through signoff's netlist, fits the model's
parameters in Tcl and runs the model in Icarus. The `fsm` bench
(`benches/fsm/`) runs the FSM's own Icarus test and its bench around the
model, and the `flow` bench (`flow/run_flow.tcl`) takes the FSM through ORFS
and times the routed design at the slow and fast Liberty corners, each alone.
Their measurement code has its own tests in `tests/`.

The layout rule script `layout/rules.py` measures two of the kit's rules on the
drawn GDS (LU.b, and the space beside wide lines). `signoff` runs a command
bench only when it reads a netlist, which the rule script does not, so its
three rows stay open in `signoff/pending` and `tests/layout/core_rules.py`
holds the same figures to the same limits in `make test`.
