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
is held near the trip of the first gain stage by a 20 kohm poly resistor to
a replica of that stage. Three ratioed stages and one CMOS stage square
``b`` into ``cmp``, and a kit flip-flop samples ``cmp`` into ``dout`` on
every rising clock edge. The common-gate bias comes from a replica of the
stage whose upper node an amplifier holds at the trip level of the gain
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

============================  =========  ===============  ==========================================================
Pin                           Direction  Level            Function
============================  =========  ===============  ==========================================================
``vdd``, ``vss``              supply     1.08 to 1.32 V   one supply for the analog path and the flip-flop
``in``                        input      0.2 to 0.45 V    column node
``ith``                       current    10 uA            threshold
``ical``                      current    10 uA            calibration current, equal to ``ith``
``ibias``                     current    10 uA            master bias
``clk``                       input      20 MHz           sampling clock, also the FSM's clock
``rst_n``                     input      CMOS             asynchronous reset of the flip-flop, starts calibration
``cal``, ``round``            input      CMOS             from the FSM, through ``sg13g2_buf_1``
``code[5:0]``                 input      CMOS             trim code from the FSM, through ``sg13g2_buf_1``
``cmp``                       output     CMOS             continuous-time decision
``dout``                      output     CMOS             sampled decision, high when the column exceeds the threshold
============================  =========  ===============  ==========================================================

The FSM ``tekcmp_cal_fsm`` is synthesised beside the channel. Its pins are
listed below.

============  =========  ============================================================
Pin           Direction  Function
============  =========  ============================================================
``clk``       input      20 MHz clock
``rst_n``     input      asynchronous reset, active low
``dout``      input      channel decision
``cal``       output     steers ``ical`` into ``in`` while high
``round``     output     half-LSB sink on while high
``code[5:0]`` output     trim code, offset binary
``col_en``    output     enables the column's cells
``done``      output     calibration finished
============  =========  ============================================================

3 Operating conditions
======================

The channel is specified at the three corners listed below. The bench
currents come from cascoded kit PMOS mirrors of at least 20 Mohm, and the
column is a current source of 0 to 20 uA in parallel with 200 kohm and
100 fF.

==========  =======  ======  ===========  =========================
Corner      MOS      Supply  Temperature  Resistors and capacitors
==========  =======  ======  ===========  =========================
tt          typical  1.2 V   27 C         typical
ss_cold     slow     1.08 V  0 C          worst case
ff_hot      fast     1.32 V  100 C        best case
==========  =======  ======  ===========  =========================

The corner crossings beyond these three (slow at 1.32 V, fast at 1.08 V, and
the resistor extremes swapped) are recorded in the project's record of the
corner crossings.

4 Start-up and calibration
==========================

The bias generator is self-biased from ``ibias``. Its replica amplifier
charges the 5 pF compensation on ``vcg`` with about 1 uA, so ``rst_n`` must
stay low for 6 us after the supply and ``ibias`` are up. The settling takes
5.3 us at ss_cold to within 0.3 mV (start-up transient of the
``replica_loop`` bench, extracted core). The trim DAC settles within half an
LSB in 1.9 to 2.3 us (``dac_loop`` bench, schematic).

Calibration starts when ``rst_n`` is released and takes 33 clock cycles
(1.65 us at 20 MHz). The column's cells must stay off while ``col_en`` is
low, and ``ical`` must equal ``ith``. The sequence is listed below.

==========  ==========================================================================
Cycles      Action
==========  ==========================================================================
1 to 2      settling, code 32 with ``cal`` and ``round`` high
3 to 32     six bits of five cycles each, MSB first
33          release: ``cal`` and ``round`` fall, ``col_en`` and ``done`` rise
==========  ==========================================================================

Within each bit the FSM changes the code at edge 0, the channel's flip-flop
samples ``cmp`` at edge 3 (145 ns of settling), the FSM's own register takes
``dout`` at edge 4 and the FSM decides at edge 5. The extra register gives
the channel's flip-flop a whole cycle to leave a metastable state. A high
``dout`` means that the trim sources too much current, so the trial bit is
cleared. The settled code is held until the next reset.

The trim current of code c is (c - 31.5) x 125 nA about the offset-binary
zero, and the half-LSB sink takes 62.5 nA more while ``round`` is high. The
DAC's fixed sink is 23 LSB, which is 8.5 LSB (1.0625 uA) less than the
offset-binary zero. The difference stands for the middle of the column
shunt's current over the corners, so the net current into ``in`` is
(c - 23) LSB with ``round`` low.
