==========================================================
tekcmp  Self-calibrating current comparator channel
==========================================================

1 Function
==========

tekcmp decides whether the summed cell current of one compute-in-memory
column exceeds a 10 uA threshold. It is built on IHP SG13G2 ``sg13_lv``
devices, runs from one supply of 1.08 to 1.32 V over 0 to 100 C, and trims
its own offset at start-up with a 6-bit successive-approximation search.

The column current enters node ``in``. A wide-swing cascode mirror draws the
threshold current from ``in``, so only the difference reaches the
comparator. A diode-connected NMOS (M1) holds ``in`` at low resistance, and
a common-gate NMOS (M2) with its source on ``in`` turns the difference into
a swing on node ``b``, which a cascoded 20 uA PMOS source loads. Node ``b``
is held near the trip of the first gain stage by a 12 kohm poly resistor to
a four-unit replica of that stage, whose own input is six units wide.
Three ratioed stages and one CMOS stage square ``b`` into ``cmp``, and a
kit flip-flop samples ``cmp`` into ``dout`` on every rising clock edge. The
common-gate bias comes from a replica of the stage whose upper node an
amplifier holds at the trip level of the gain
stage, so the replica sees the real stage's drain voltages at the decision.

A bipolar trim DAC in 125 nA steps cancels the column shunt's current and
the comparator's own offset. The calibration FSM holds the column's cells
off, steers the calibration current into ``in`` and searches the code with
a half-LSB sink on, so the result rounds. It then removes the calibration
current and the half-LSB sink, releases the column and holds the code.

The block diagram is shown below.

::

            ith --> threshold mirror -----+ sinks ith                   vdd
                                          |                              | M3, M3C
   column ------------------------------ in --> M1                       b --+--> gain --> cmp --> DFF --> dout
   (cells || 200 kohm || 100 fF)          |                              |   |
            ical --> calibration switch --+      M2, gate vcg           M2C  +-- 20 kohm -- stage-1 replica
            trim DAC ---------------------+ (c - 31.5) x 125 nA, half-LSB round sink
            ibias --> bias generator --> vbp, vbpc, vcg, vcn, vcas, ibn
   tekcmp_cal_fsm: rst_n, clk, dout --> cal, round, code[5:0], col_en, done

2 Pins
======

Current inputs are sinks into the channel. Each must sit at least 0.25 V
below ``vdd``, so that a cascoded PMOS mirror outside can drive it. The
channel's pins are listed below.

====================  =========  ==============  ==============================================================
Pin                   Direction  Level           Function
====================  =========  ==============  ==============================================================
``vdd``, ``vss``      supply     1.08 to 1.32 V  one supply for the analog path and the flip-flop
``in``                input      0.2 to 0.45 V   column node
``ith``               current    10 uA           threshold
``ical``              current    10 uA           calibration current, equal to ``ith``
``ibias``             current    10 uA           master bias
``clk``               input      20 MHz          sampling clock, also the FSM's clock
``rst_n``             input      CMOS            asynchronous reset of the flip-flop, starts calibration
``cal``, ``round``    input      CMOS            from the FSM, through ``sg13g2_buf_1``
``code[5:0]``         input      CMOS            trim code from the FSM, through ``sg13g2_buf_1``
``cmp``               output     CMOS            continuous-time decision
``dout``              output     CMOS            sampled decision, high when the column exceeds the threshold
====================  =========  ==============  ==============================================================

The FSM ``tekcmp_cal_fsm`` is synthesised beside the channel. Its pins are
listed below.

==============  =========  ==============================================================
Pin             Direction  Function
==============  =========  ==============================================================
``clk``         input      20 MHz clock
``rst_n``       input      asynchronous reset, active low, release synchronised inside
``dout``        input      channel decision
``cal``         output     steers ``ical`` into ``in`` while high
``round``       output     half-LSB sink on while high
``code[5:0]``   output     trim code, offset binary
``col_en``      output     enables the column's cells
``done``        output     calibration finished
==============  =========  ==============================================================

3 Operating conditions
======================

The channel is specified at the four corners listed below. The bench
currents come from cascoded kit PMOS mirrors of at least 20 Mohm, and the
column is a current source of 0 to 20 uA in parallel with 200 kohm and
100 fF.

==========  =======  ======  ===========  =========================
Corner      MOS      Supply  Temperature  Resistors and capacitors
==========  =======  ======  ===========  =========================
tt          typical  1.2 V   27 C         typical
ss_cold     slow     1.08 V  0 C          worst case
ff_hot      fast     1.32 V  100 C        best case
ss_hot      slow     1.08 V  100 C        worst case
==========  =======  ======  ===========  =========================

The corner crossings beyond these four (slow at 1.32 V, fast at 1.08 V, and
the resistor extremes swapped) are recorded in the project's record of the
corner crossings.

4 Start-up and calibration
==========================

The bias generator is self-biased from ``ibias``. A start-up boost charges
the 5 pF compensation on ``vcg`` directly while the replica carries less
than about 80 % of its current, and a pull-down brings the trim DAC's unit
gates to their level. ``rst_n`` must stay low until 3 us after the supply
has reached 1.08 V, with ``ibias`` present, and until the supply has ended
its ramp. The bias and the trim DAC settle within 2 us of that moment at
every corner, so the release keeps 50 % margin.

The settling runs to the later of ``vcg`` within 0.2 mV of its final value
and the trim DAC's output within half an LSB. For a 200 ns ramp it is timed
from the supply's crossing of 1.08 V, which lies within 36 ns of the ramp's
end. On a 20 us ramp from 0 V to 1.2 V or 1.32 V the supply still rises for
2 to 3.6 us after the crossing, and ``vcg`` follows it by more than 0.2 mV
until about 0.5 us before the ramp ends, so the settling is timed from the
later of the crossing and the end of the ramp. The results are listed
below (``startup`` bench, extracted core, nominal sample, sign-off run named
in section 5). A time of 0 means that both had settled before that moment.
The bench's ``ibias`` carries a fifth of its value below a supply of about
0.92 V and all of it from 1.0 V, as a reference that needs some supply of
its own does.

==========  ===========  ===========
Corner      200 ns ramp  20 us ramp
==========  ===========  ===========
tt          1.49 us      0
ss_cold     1.63 us      0
ff_hot      1.48 us      0
ss_hot      1.84 us      0
==========  ===========  ===========

The ``channel`` bench with the 20 us ramp (``--at t_ramp=20u``, extracted
core, nominal sample, ``signoff sim`` runs of 2026-12-26 made before the
bench references of the design note on the operating-point fallback, with the two-unit stage 1 and the search before the votes) calibrated in 33 cycles with no wrong decision at
ss_cold (residual 48.9 nA) and at ff_hot (residual 2.9 nA). In that run
``rst_n`` was released 3 us after the crossing without waiting for the end
of the ramp, so at ff_hot the supply was still rising for 0.64 us after the
release.

Calibration starts when ``rst_n`` is released and takes 39 clock cycles
(1.95 us at 20 MHz). The FSM synchronises the release itself, so ``rst_n``
may rise at any time against the clock. The column's cells must stay off
while ``col_en`` is low, and ``ical`` must equal ``ith``. The sequence is
listed below.

==========  ==========================================================================
Cycles      Action
==========  ==========================================================================
1 to 2      reset synchroniser, code 32 settles with ``cal`` and ``round`` high
3 to 9      bit 5 (MSB), three samples from edge 3
10 to 14    bit 4, one sample at edge 3
15 to 38    bits 3 to 0, six cycles each, three samples from edge 2
39          release: ``cal`` and ``round`` fall, ``col_en`` and ``done`` rise
==========  ==========================================================================

Within each bit the FSM changes the code at edge 0, and the channel's
flip-flop samples ``cmp`` on consecutive edges from the bit's first sample
edge. The FSM's own register takes each sample one edge later, which gives
the channel's flip-flop a whole cycle to leave a metastable state, and the
FSM decides two edges after the last sample. A bit is cleared when most of
its samples read high, because a high ``dout`` means that the trim sources
too much current. The votes keep a decision that the input noise (44 to
55 nA rms at the input while ``cal`` is high) turns on one sample from
deciding the bit. Bit 4 keeps one sample to stay within 40 cycles, because
its trials lie 2 uA from mid-scale, where the untrimmed offset of few
channels falls. The settled code is held until the next reset.

The trim current of code c is (c - 31.5) x 125 nA about the offset-binary
zero, and the half-LSB sink takes 62.5 nA more while ``round`` is high. The
DAC's fixed sink is 23 LSB, which is 8.5 LSB (1.0625 uA) less than the
offset-binary zero. The difference stands for the middle of the column
shunt's current over the corners, so the net current into ``in`` is
(c - 23) LSB with ``round`` low.

5 Electrical characteristics
============================

The figures below come from the sign-off run of a fresh clone with
``.ci/run`` on 2026-12-26 (commit 891d04d, ``signoff run
signoff/tekcmp.toml``). The core is simulated as extracted from its layout,
and the trim DAC, calibration switch and gain stage as schematics with
estimated wire loads. Offsets under mismatch use 20 fixed-seed samples at
each corner and the drift 10 samples at tt. The ``calibrate`` bench injects
the channel's input noise during calibration, sized from ``.noise``. The
``saturation`` row probes the schematic devices at DC, and the DAC rows run
the schematic DAC alone at each corner's own level of ``in``.

=================================  ================  ================  ================  ================  ================  ================
Parameter                          Limit             tt                ss_cold           ff_hot            ss_hot            Bench
=================================  ================  ================  ================  ================  ================  ================
Threshold                                            10 uA             10 uA             10 uA             10 uA             bench current
Wrong decisions after calibration  0                 0                 0                 0                 0                 ``channel``
Calibration cycles                 at most 40        39                39                39                39                ``channel``
Supply power while comparing       at most 400 uW    340.4 uW                                                                ``channel``
Residual after power-up            at most 200 nA    26.2 nA           41.3 nA           9.5 nA            58.8 nA           ``channel``
Settled after 1.08 V, 200 ns ramp  at most 4 us      1.49 us           1.64 us           1.48 us           1.84 us           ``startup``
Settled, 20 us ramp (section 4)    at most 2 us      0                 0                 0                 0                 ``startup``
Delay, 1 uA step, worst edge       at most 10 ns     5.88 ns           6.93 ns           5.70 ns           8.10 ns           ``delay``
Residual offset, worst of 20       at most 200 nA    97.9 nA           123.9 nA          111.8 nA          109.5 nA          ``calibrate``
Untrimmed offset, 20 samples       reported          -784 to 1497 nA   -559 to 1632 nA   -1066 to 1490 nA  -557 to 1288 nA   ``calibrate``
Untrimmed, mean +/- 3 sigma        within 3544 nA    -1711 to 2202 nA  -1285 to 2242 nA  -2588 to 2323 nA  -1366 to 1860 nA  ``calibrate``
Nominal offset at code 32          within 500 nA     84.8 nA           346.6 nA          -333.0 nA         131.6 nA          ``rin``
Trim step                          119 to 131 nA     125.7 nA          123.8 nA          129.5 nA          124.4 nA          ``converge``
Residual at codes 1 and 62         at most 200 nA    2.1, 1.6 nA       1.0, 0.9 nA       3.7, 2.8 nA       2.0, 1.3 nA       ``converge``
Drift, 27 C to 0 and 100 C         at most 1 uA      0.25 uA                                                                 ``drift``
DC input resistance, 0 to 20 uA    at most 10 kohm   1.37 kohm         1.29 kohm         1.63 kohm         1.72 kohm         ``rin``
vcn below vdd                      at least 0.2 V    0.443 V           0.205 V           0.716 V           0.285 V           ``rin``
Saturation margin                  at least 0 V      19.9 mV           31.9 mV           3.1 mV            22.7 mV           ``saturation``
Replica loop overshoot             at most 10 %      0.004 %           0.005 %           0.061 %           0.066 %           ``replica_loop``
DAC sink, feed overshoot           at most 10 %      0.02, 0.63 %      0.03, 0.64 %      0.01, 0.96 %      0.01, 0.93 %      ``dac_loop``
DAC fixed sink error               at most 0.25 LSB  0.009 LSB         0.001 LSB         0.161 LSB         0.014 LSB         ``dac_loop``
Input noise, estimate              reported          89.3 nA           76.1 nA           110.7 nA          79.9 nA           ``noise``
=================================  ================  ================  ================  ================  ================  ================

The delay row is for a step that starts 1.2 uA on the other side of the
trip. A step from an empty or a full column (0 or 20 uA) to 1 uA past the
threshold takes longer, more than 10 ns at ss_cold and ss_hot, so ``cmp``
must not be read within 10 ns of such a step.

The input noise is an estimate. ngspice has no periodic noise analysis, and
its devices make no noise in a transient, so the ``noise`` bench integrates
the ``.noise`` spectrum at ``b`` over the comparator's own bandwidth at the
trip and refers it to the input. The kit's ``rhigh`` resistor on ``b`` was
checked to make its thermal noise in ``.noise`` (ratio 0.999 against an
ideal resistor of the same value, every corner). No analysis of that run
reached its operating point by ngspice's transient fallback, except the
first point of the untrimmed-offset sweep of ``calibrate`` at ss_hot,
sample 16, whose figures equal those of a run without it.

The untrimmed offset and the residual near their limits were also taken
over 40 fixed-seed samples outside CI on 2026-12-26, with the extracted
core. The untrimmed offset comes from ``make offset-40`` (a DC sweep at
code 32 with ``round`` high, the shunt and its compensation included), run
on the landed circuit before the voted search, which the static-code sweep
does not use, and every sample gave a figure. The residual comes from
``make calibrate-40`` at ss_hot and ff_hot on the landed sources.
The results are listed below.

==============================  ================  ================  ================  ================
Figure, 40 samples              tt                ss_cold           ff_hot            ss_hot
==============================  ================  ================  ================  ================
Untrimmed offset, mean          301 nA            547 nA            -96 nA            304 nA
Untrimmed offset, sigma         693 nA            608 nA            888 nA            584 nA
Untrimmed, mean +/- 3 sigma     -1777 to 2380 nA  -1276 to 2369 nA  -2760 to 2568 nA  -1449 to 2057 nA
Residual offset, worst                                              111.8 nA          109.5 nA
Residual above 80 nA                                                8 of 40           4 of 38
==============================  ================  ================  ================  ================

The trim reaches 3.94 uA either side, so the untrimmed spread keeps at least
1.18 uA of margin at every corner. At ss_hot samples 36 and 37 of
``calibrate`` give no figure, and samples 21 and 39 give a residual but no
untrimmed offset, because an operating point or the search transient fails
(design note on the operating-point fallback).

The supply current of each block while comparing is listed below. Each
figure is the mean over the decision window of the ``channel`` bench (the
16 steps about the threshold, the 0 and 20 uA slots and the three slots
after them, clock running), the
same window as the power row, on the nominal sample. The figures at tt come
from the sign-off run named above, and those at the crossing ``ff_cold_hv``
(fast MOS, 1.32 V, 0 C, best-case resistors and capacitors) from a
``channel`` run of ``crossings/crossings.toml`` on 2026-12-26 with the
bench's 0.5 ns longest step, both with the extracted core. A schematic
block's current is the sum of the channel currents of its PMOS devices with
their source on ``vdd``. The extracted core has no blocks inside, so its
current is what the other blocks leave of the channel's supply current. The
core's three blocks are split in a ``channel`` run on the schematic core at
tt (``signoff sim`` with ``--schematic --at core_blocks=1``, made before
stage 1 grew to six units, which left the core unchanged), where they add up
to the measured supply current within 0.13 uA. The same run at
``ff_cold_hv`` stopped with a time step too small during the decisions, so
the core's split is missing there (design note on the time step of the
channel bench at ff_cold_hv).

===================================  ============  ============  ======================================
Block                                tt            ff_cold_hv    Run
===================================  ============  ============  ======================================
Core                                 72.9 uA       80.2 uA       ``channel``, extracted core
Comparator stage (M3)                20.1 uA       stopped       ``channel``, schematic core
Threshold mirror                     0             0             no device on ``vdd``
Bias generator                       52.9 uA       stopped       ``channel``, schematic core
Calibration switch                   0.08 nA       0.46 nA       ``channel``, extracted core
Trim DAC                             12.6 uA       12.7 uA       ``channel``, extracted core
Gain stage                           167.6 uA      258.3 uA      ``channel``, extracted core
Flip-flop ``sg13g2_dfrbpq_1``        0.57 uA       0.58 uA       ``channel``, extracted core
Input buffers, eight                 0.9 nA        3.0 nA        ``channel``, extracted core
Channel supply current               253.7 uA      351.9 uA      ``channel``, extracted core
``ith``, ``ical`` and ``ibias``      30.0 uA       30.0 uA       bench currents
Supply power, bench currents in      340.4 uW      504.1 uW      ``channel``, extracted core
===================================  ============  ============  ======================================

The gain stage draws most of the supply current, because its ratioed stages
and their replicas hold their PMOS loads on at all times. Stage 1 grew from
two to six units to cover the untrimmed offset with the trim (design note
on the untrimmed offset beyond the trim), which added about 48 uA at tt.
``ical`` flows
into the calibration switch's dump diode while the channel compares, and
``ith`` and ``ibias`` into the threshold mirror and the bias generator. The
power row counts them at the supply voltage. The specification states power
at the typical corner only.

6 Typical curves
================

The curves below come from ``make plots`` (``signoff sim`` runs of the
decks in ``plots/`` on 2026-12-25, extracted core with the other blocks
schematic, nominal sample), except the residual offset, which is read from
the sign-off run named in its title. They were made on the earlier gain
stage (20 kohm load resistor, one-unit replica, 0.5 pF calibration
capacitor) at three corners and have not been remade for the present one,
so they show its shapes but not its figures. Section 5 holds the present
figures.

The delay against overdrive is shown below for both edges at each corner.
Each step starts 1.2 uA on the other side of the trip, and the delay runs
from the input's half-way point to ``cmp`` at ``vdd``/2.

.. image:: plots/tekcmp_delay.png

The trip transfer at code 32 with the half-LSB sink on is shown below.
On that gain stage ``b`` moved by about 20 mV per uA about the trip, which
its load resistor sets, and the gain chain squares it.

.. image:: plots/tekcmp_trip.png

The residual offset of every mismatch sample after calibration is shown
below, 20 samples at each corner, with the calibration noise injected.

.. image:: plots/tekcmp_residual.png

The trim transfer at tt is shown below, with ``cal`` and ``round`` low. The
step is 125.7 nA, and the deviation from the end-point line stays within
0.3 nA on the nominal sample.

.. image:: plots/tekcmp_trim.png

The offset at code 32 against temperature is shown below, with the part
that the column shunt's current change contributes. Most of the change is
the shunt's, because v(in) falls as M1's threshold falls.

.. image:: plots/tekcmp_temp.png

The DC input resistance against the column current is shown below. It is
largest at zero column current, where M1 carries the least current.

.. image:: plots/tekcmp_rin.png

7 Real-number model
===================

``model/tekcmp_channel.sv`` models the channel for chip-level simulation. It
has the channel's ports, with the column, threshold, calibration and bias
currents as ``real`` inputs in amperes. The net current into ``in`` is

   i_net = (i_col + cal i_cal - i_th + i_trim - OFFSET - V_IN0 / R_COLUMN) / (1 + R_IN / R_COLUMN)

where i_trim = LSB (code - 31.5) - round LSB / 2, LSB scales with
``i_bias``, and the column shunt is counted at the modelled
v(in) = V_IN0 + R_IN i_net. OFFSET is the untrimmed offset at code 31.5 with
the shunt at V_IN0 removed, which contains the DAC's 8.5 LSB of shunt
compensation. Node ``b`` is a first-order node whose level, counted in
amperes at ``in``, relaxes towards i_net with the time constant TAU. A step
from i0 to i1 therefore crosses the trip after TAU ln((i0 - i1) / -i1), and
``cmp`` follows the sign of ``b`` after the gain chain's delay T0. ``dout``
samples ``cmp`` on every rising clock edge and is cleared by ``rst_n``.
Outside half to one and a half times the nominal bias, ``cmp`` and ``dout``
are unknown.

The parameters are taken at each corner by the ``model`` bench from block
runs of the channel (extracted core, the other blocks schematic, static code
levels): DC sweeps of the column source at codes 16, 32 and 48 give OFFSET,
LSB, V_IN0 and R_IN, and steps of 0.2, 0.5, 1, 2 and 5 uA past the trip, each
from 1.2 uA on the other side, give T0 and TAU of each edge by least squares.
The bench then runs the model in Icarus with the ``delay`` bench's 1 uA step
about the model's own trip and compares its delay with the transistors'. The
parameters of each corner are listed below (``model`` bench in the sign-off
run named in section 5).

=========================  =============  =============  =============  =============
Parameter                  tt             ss_cold        ff_hot         ss_hot
=========================  =============  =============  =============  =============
OFFSET                     -1442.9 nA     -1444.8 nA     -1497.5 nA     -1426.5 nA
LSB                        125.66 nA      123.82 nA      129.51 nA      124.36 nA
V_IN0                      0.306 V        0.359 V        0.233 V        0.311 V
R_IN                       1.258 kohm     1.181 kohm     1.494 kohm     1.573 kohm
T0, rise and fall          2.70, 2.75 ns  2.78, 2.70 ns  2.80, 2.93 ns  3.49, 3.58 ns
TAU, rise and fall         3.24, 3.32 ns  4.42, 4.69 ns  2.93, 2.88 ns  4.79, 4.86 ns
Worst fit error            4.0 %          3.3 %          5.4 %          2.7 %
1 uA step, transistors     5.69, 5.86 ns  6.71, 6.92 ns  5.59, 5.70 ns  7.88, 8.08 ns
1 uA step, model           5.67, 5.80 ns  6.82, 7.00 ns  5.48, 5.57 ns  7.87, 8.03 ns
Model against transistors  1.2 %          1.7 %          2.2 %          0.6 %
=========================  =============  =============  =============  =============

The model's defaults are the typical figures of the earlier two-unit stage 1
(OFFSET -1433.9 nA, T0 2.92 and 2.95 ns, TAU 2.92 and 3.00 ns), which the
``model`` bench overrides at every corner it runs. For another corner, its
parameters are overridden with the figures that the ``model`` bench writes
into ``model_params.txt`` in that corner's run folder. The specification
holds the model to 25 % on the 1 uA step (row ``model_delay``).

Records too long for CI run on the model (``make records``): the residual
offset over 1000 draws of the untrimmed offset's distribution at each corner,
with the FSM, and the full trim transfer. Their results are kept in the
record of the model runs.

8 Calibration logic
===================

``tekcmp_cal_fsm`` is synthesised and routed by the kit's stock OpenROAD flow
for ``ihp-sg13g2`` (``flow/run_flow.tcl``), with the slow (1.08 V, 125 C) and
fast (1.32 V, -40 C) Liberty corners and a 5 % derate. The routed design is
timed with each corner alone, from its extracted parasitics. The results are
listed below (``make flow``, 2026-12-25).

=======================================  ==========================
Figure                                   Value
=======================================  ==========================
Detailed-route violations                0
Worst setup slack, slow and fast         35.91 ns (slow)
Worst hold slack, slow and fast          0.130 ns (fast)
Cells without fill                       95
Design area                              1820 um2, 35 % utilisation
=======================================  ==========================

Its self-checking Icarus bench runs 144 copies of the FSM around the model,
with untrimmed offsets in half-LSB steps across the trim range and 4 LSB
beyond both ends. It checks the settled code against the model's ideal code,
the sequence and release, decisions at 1 uA and a quarter LSB about each
copy's trip after release, and a reset in the middle of the search. The RTL
and the routed netlist (kit cell models, without timing) pass all 12099
checks, and no output is unknown in reset.

9 Layout
========

The core (comparator stage, threshold mirror and bias generator) is drawn by
``layout/tekcmp_core.py`` from the kit's PCells. M1 with its replica, M2 with
its replica, M3 with its reference and the two halves of the threshold
mirror are each interdigitated in common centroid, with dummies at both ends
of each matched row and a substrate or well tap strip along every row. The
core's bounding box is 19427 um2 (153.6 by 126.5 um, row ``core_area`` of
the sign-off run named in section 5). It passes the kit's DRC and LVS in
``signoff run signoff/tekcmp_core.toml``, and every bench of the channel
simulates its netlist extracted by Magic. The trim DAC, the calibration
switch and the gain stage stay schematic, with estimated wire loads.

.. image:: plots/tekcmp_core_layout.png

10 Verification status
======================

Every locked row of the specification is met at every corner in the
sign-off run named in section 5, on the extracted core. The items listed
below stay open, each with its reason in the project's pending list.

* The delay misses its 5 ns stretch goal (8.10 ns at ss_hot) and the
  residual offset its 80 nA stretch goal (123.9 nA at ss_cold sample 10).
  Stretch rows are printed and gate nothing.
* At the corner crossing of the fast process at 1.08 V and 100 C, the
  saturation margin of M2 is -1.8 mV (record of the corner crossings). The
  four sign-off corners keep at least 3.1 mV.
* Three layout rules of the core (latch-up distance, latch-up areas, space
  beside wide lines) are measured by the project's rule script in its tests
  (15.0 um against 20 um, 71 areas, no violation), because signoff runs a
  command bench only when it reads a netlist.
* The channel bench co-simulates the FSM's RTL. The routed netlist runs only
  in the FSM bench around the model.
* Over 40 samples of ``calibrate`` at ss_hot (``make calibrate-40``),
  samples 36 and 37 give no figure and samples 21 and 39 no untrimmed
  offset, because an operating point or the search transient fails. CI
  draws samples 1 to 20, which converge without the fallback.
* The ``calibrate`` bench solves its operating point before the FSM's
  reset state arrives and releases reset 100 ns later, so its MSB samples
  see ``vcg`` about 0.13 mV low at ss_hot (about 28 nA at the input), which
  the chip with its 3 us reset does not see.
* The corner crossings were not run again on the six-unit stage 1, except
  the ``channel`` bench at ``ff_cold_hv`` for the current table.
* The programmable threshold and the eight-column array are not built yet.
