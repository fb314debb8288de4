=============================
tekcmp design review findings
=============================

1 Scope
=======

The channel plan was reviewed twice before and during the first
transistor-level build, by hand calculation only, and the first, third and
fourth landings were reviewed again from their own runs. The plan for the modes
beyond the specification was reviewed by hand calculation. Each finding below names
the failing case, its severity, the fix taken in the design and the bench or
run that covers it. A covering bench in a later part is named as such, and
its item stands in the pending list until it exists.

2 First review
==============

The findings of the first review are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 34 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Wide M2 and M3 drains put 16 to 24 fF on ``b``, so the ``b`` term
       alone is 15 to 20 ns.
     - serious
     - NMOS cascode M2C above M2 and PMOS cascode M3C below M3 take the
       large drains off ``b``, and M2 runs in weak inversion. A wide M2C
       was still needed to fit the stack (R2.1), so ``b`` also carries a
       poly resistor to a replica of the first inverter, which holds it
       near the trip point.
     - ``delay`` at every corner, which also prints C_B from the
       operating point (``cb_ff``).
   * - DR2
     - A midway inverter trip is unreachable at ``ss_cold`` and the
       falling swing of ``b`` at ``ff_hot`` is short.
     - serious
     - The resistive load centres ``b`` on the first inverter's own trip,
       taken from a replica inverter, so both edges reach it at every
       corner.
     - ``rin`` prints ``b_trip`` and the bias voltages at every corner.
   * - DR3
     - Four cycles per bit leave about 95 ns for the comparator after the
       second register, so the resolved overdrive grows to 80 nA.
     - serious
     - Five cycles per bit, the decision taken from the FSM's own register
       of ``dout``. Calibration took 33 cycles, and 39 since the votes
       of R5.4.
     - Icarus test of the FSM (sampling window and cycle count);
       ``channel`` prints ``cal_cycles``.
   * - DR4
     - ngspice resets event-driven nodes at a new analysis, so a DC sweep
       after the transient runs at code 0.
     - serious
     - The settled code is measured on the buffered lines at the end of
       the transient and carried through ``alterparam`` and ``reset`` into
       static code sources. The bench prints both codes and voids the run
       when they differ.
     - ``calibrate``, ``converge``, ``drift``.
   * - DR5
     - The replica matched gate-source voltages only, so drain-voltage
       differences gave 0.4 to 1.5 uA of systematic offset and drift.
     - serious
     - The replica in the bias generator repeats M3C and M2C, so the
       drains of M2 and M3 sit at the cascodes' source voltages in both.
     - ``rin`` prints the untrimmed offset of the nominal sample at code 32
       with the half-LSB sink on (``offset_code32_na``); ``drift``.
   * - DR6
     - At ``ff_hot`` v(in) falls below the headroom of the mirror and the
       DAC sinks at zero column current.
     - minor
     - Each bound is taken at its own corner. The mirror and DAC sinks are
       wide-swing cascodes.
     - ``rin`` prints ``vin_zero`` and ``vin_bal`` at every corner.
   * - DR7
     - Aiming at codes 2 and 61 leaves too little margin for DAC gain
       error.
     - minor
     - ``converge`` aims at codes 1 and 62 with the injection scaled by the
       LSB measured in the same run.
     - ``converge``.
   * - DR8
     - One instance with ``m`` shares one width and length draw, so the
       31 to 32 step reaches 110 nA.
     - minor
     - Every DAC unit is its own instance, at least 2 um wide.
     - ``trimdac_dnl`` bench (make target ``dac-dnl``).
   * - DR9
     - Code 32 is +62.5 nA of trim, so an untrimmed offset read there is
       62.5 nA low.
     - minor
     - The untrimmed sweep uses code 32 with the half-LSB sink on.
     - ``calibrate``.
   * - DR10
     - A 1 Mohm bench source delivers 30 to 200 nA more into ``ical`` than
       into ``ith``.
     - minor
     - Bench currents come from cascoded kit PMOS mirrors above 20 Mohm,
       and the benches print both port voltages.
     - ``channel``, ``calibrate``, ``rin``.
   * - DR11
     - Noise was added at one sigma beside three-sigma terms.
     - minor
     - Noise is budgeted at three sigma as an estimate from ``.noise``.
     - ``noise`` bench (``.noise`` at the trip, every corner), stated in
       the datasheet's electrical characteristics.
   * - DR12
     - A_VT was used per device instead of per pair.
     - minor
     - The offset budget uses the pair coefficients.
     - ``calibrate`` untrimmed offset over 10 samples.
   * - DR13
     - A planted fault on ``residual_offset`` adds 30 runs to CI.
     - minor
     - Circuit faults are aimed at ``delay``, ``rin`` and ``model``.
     - Planted faults ``gain_load_resistor`` (row ``delay``) and
       ``trimdac_diode_unit`` (row ``model_trim_step`` of the ``model``
       bench).

3 Second review
===============

The second review worked two further cases through the plan. Both held.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 34 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2.1
     - At ``ss_cold`` M2C has too little gate voltage for 30 uA within the
       1.08 V stack, and a device wide enough to carry it puts far more
       than 5 fF on ``b``.
     - serious
     - ``b`` is held near the first inverter's trip by a resistive load, so
       a wide M2C costs less delay. The stack was then lowered (R3.2): the
       stage runs at 20 uA, M1 is wider and M2C is 2 um long, where the
       threshold is lower, so ``vcn`` stays 0.2 V below ``vdd`` at
       ``ss_cold``.
     - ``delay``; project row ``cascode_headroom`` on the ``rin`` bench;
       ``saturation`` prints the device capacitance on ``b``.
   * - R2.2
     - Stepping 1 uA about the channel's own trip point hides the
       overdrive that a 200 nA residual offset takes from one edge.
     - serious
     - ``delay`` starts each edge 1.2 uA on one side of the trip and ends
       it 0.8 uA on the other, so the row holds for every calibrated
       channel.
     - ``delay``.

4 Review of the first landing
=============================

The landed channel was run and read device by device. Its findings are listed
in the table below, with the fix taken in the corner and layout work. The
figures in the last column come from the sign-off run named in the README,
on the extracted core unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 34 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3.1
     - The untrimmed offset with the shunt does not fit the trim range at
       ``ff_hot`` (mean 3.97 uA, sigma 0.74 uA), so samples settle on
       code 63 and miss the residual row.
     - serious
     - The systematic offset was removed at its causes (R3.2), and the
       DAC's fixed sink is 23 LSB instead of 31.5 LSB. The 8.5 LSB
       difference stands for the column shunt's current and centres the
       range on the need.
     - ``residual_offset`` at 20 samples; project row ``trim_coverage``
       (mean plus and minus three sigma of ``calibrate.untrimmed_na``
       within 90 % of 31.5 LSB).
   * - R3.2
     - The replica closes on ``vcg`` with its cascodes at other drain
       voltages than the real stage, the gain chain trips 36 mV from its
       replica level, and M2 and M3 run at or below their saturation
       voltage.
     - serious
     - An amplifier holds the replica's upper node at the trip level of a
       copy of the first gain stage. Stages 2 and 3 of the gain chain are
       copies of stage 1. The stage current is 20 uA, with M1, M2C and M3
       resized, and ``vbpc`` comes from a self-biased PMOS cascode on an
       rppd resistor.
     - project rows ``nominal_offset`` (``rin``), ``saturation_margin``
       (``saturation``, schematic devices, DC), ``cascode_headroom``.
   * - R3.3
     - The untrimmed sigma is 0.72 to 0.74 uA against 0.38 uA planned.
     - serious
     - M1, M3 and their replicas have larger areas, drawn common-centroid
       with dummies, and the range is centred (R3.1). The first gain
       stage's mismatch to its replica remains a large share, through the
       20 kohm load on ``b``.
     - ``untrimmed_offset`` and ``trim_coverage`` at 20 samples.
   * - R3.4
     - The trim step is 136 to 156 nA, because ``ibn`` is copied through
       unequal fingers and drain voltages.
     - serious
     - The input mirror is a self-biased cascode, every ``vbp`` copy uses
       the same 6 um finger at 2 uA, and the DAC regulates the drain of its
       own PMOS feed.
     - project row ``trim_step`` (``converge.lsb_na``, 119 to 131 nA).
   * - R3.5
     - Neither the DAC's regulated sink nor the replica loop is shown
       stable, and the start-up time is not stated.
     - minor
     - Both DAC regulators and the replica loop have step benches. The
       replica loop has a 5 pF gate capacitor on ``vcg`` as its dominant
       pole.
     - project rows ``dac_sink_loop``, ``dac_feed_loop`` (``dac_loop``)
       and ``replica_loop``; ``dac_loop`` prints ``settle_us``. The
       start-up time (6 us before ``rst_n``) is stated in the datasheet,
       section 4.
   * - R3.6
     - The buffered FSM lines read as complements (``cal_b``).
     - minor
     - They are named ``cal_buf``, ``round_buf`` and ``code0_buf`` to
       ``code5_buf``.
     - reading of ``tekcmp_channel``.
   * - R3.7
     - No bench sees noise, and the last decisions can be flipped by it.
     - serious
     - The ``noise`` bench estimates the input noise from ``.noise`` at the
       trip and checks that rhigh makes noise. ``calibrate`` injects a
       seeded Gaussian current at 16 pA/rtHz during calibration. With it, 3
       of 20 samples at ``ss_cold`` missed the residual row, so a 0.5 pF MIM
       capacitor is switched onto ``b`` while ``cal`` is high, which narrows
       the bandwidth of every calibration decision about tenfold.
     - ``noise`` (``noise_estimate``, ``resistor_noise``);
       ``residual_offset`` with the noise injected.
   * - R3.8
     - The fixed sink's regulator runs at three times the reference finger
       density, so the sink is 3 to 5 % heavy.
     - serious
     - The regulator runs four fingers on a 250 nA load, the reference
       density.
     - project row ``dac_sink_error`` (``dac_loop``, within 0.25 LSB).
   * - R3.9
     - The half-LSB sink is opened at release rather than steered.
     - minor
     - It is steered to the dump node through a complementary switch.
     - ``channel`` decides a column 1 uA above the threshold at the first
       clock edge after release.


5 Review of the third landing
=============================

The third landing (core drawn and extracted, every locked row met at
``tt``, ``ss_cold`` and ``ff_hot``) was run at the corners that CI did not
cover and read device by device. Its findings are listed in the table below
with the fix taken. The figures come from the sign-off run named in the
README, on the extracted core, unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 34 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4.1
     - At ``ss_hot`` the replica amplifier slews ``vcg`` at about
       0.06 V/us, so calibration starts on an unsettled bias, settles on
       code 0 and 9 of 19 decisions are wrong.
     - serious
     - With ``vcg`` low, ``br`` and through it ``vtrip`` rise, the input
       pair's XMOA goes into deep triode and XMOB turns XMOH on against
       XMOE, so only about 0.35 uA charges the 5 pF. A start-up boost
       compares a copy of M1R with a copy of the reference finger and
       charges ``vcg`` through its own PMOS while the replica carries less
       than about 80 % of its current. A pull-down speeds the trim DAC's
       ``vbp``. Every power-up bench starts from an unpowered channel, and
       ``rst_n`` is released 3 us after the supply starts to ramp.
     - project row ``startup_time`` (``startup`` bench, at most 4 us at
       every corner); ``channel`` at every corner.
   * - R4.2
     - The delay misses 10 ns at ``ss_hot`` (10.61 ns), and the gain stage
       carries no wire loads (9.90 ns at ``ss_cold`` with them).
     - serious
     - The gain stage carries 5 fF on ``b`` and 2 fF on ``vref`` and on
       each stage node. The time constants of ``in``, ``d2``, ``b`` and
       ``vref`` were measured at the trip at every corner before resizing,
       and ``b`` held most of the path, half of its resistance in the
       one-unit replica diode. The replica is now four units, the load
       resistor about 10 kohm and stages 1 and 2 two units each, while the
       core and its headroom are unchanged.
     - ``delay`` at every corner; time constants in the design note on the
       input path.
   * - R4.3
     - No run covered slow MOS at 100 C.
     - serious
     - The lock adds ``ss_hot`` to both limits files and to the residual,
       untrimmed and coverage rows. The crossings add ``ss_hot_bcs``.
     - every row of the lock; ``make crossings``.
   * - R4.4
     - The residual after a real power-up is never measured.
     - minor
     - ``channel`` sweeps the trip at its own settled code after its
       decisions.
     - project row ``channel_residual`` at every corner.
   * - R4.5
     - ``calibrate``, ``converge`` and ``drift`` read the code at a fixed
       time without checking ``done``.
     - minor
     - Every bench that reads the code checks that ``done`` rose after the
       release and before the read, and prints no figure otherwise.
     - ``calibrate``, ``converge``, ``drift``, ``channel``; a copy of
       ``calibrate`` reading at 1700 ns printed its error and no figure.
   * - R4.6
     - ``dac_loop`` holds ``in`` at 0.38 V at every corner.
     - minor
     - A copy of M1 at the 20 uA that M1 carries at the trip sets the
       level of ``in`` behind the bench's 3 kohm source, so each corner
       runs at its own level (about 0.36 V at ``ss_cold`` and 0.23 V at
       ``ff_hot``). A fixed 0.22 V run failed the sink error at
       ``ss_cold`` at a level the channel never has there (design note on
       the DAC loop bench's input level).
     - ``dac_sink_loop``, ``dac_feed_loop``, ``dac_sink_error`` at every
       corner.
   * - R4.7
     - ``calibrate`` and ``saturation`` find their operating point only by
       ngspice's transient fallback.
     - minor
     - Three recorded attempts on the benches' nodesets and options
       failed. The cause was found later in the bench's ideal reference
       sinks and a fold of the bias generator below the supply range, and
       is mended as R5.7 describes.
     - R5.7.
   * - R4.8
     - CI took 35 min 22 s, and ``ss_hot`` adds runs.
     - minor
     - Trip sweeps run coarse then fine, benches save only what they read,
       the search transients run at a 1 ns step (``calibrate`` at
       reltol=1e-4, the others at ngspice's default tolerance) with the
       noise held for 4 ns, the delay and model steps are capped at 0.5 ns,
       and ``channel`` releases reset at 3 us. The fresh-clone CI took
       43 min 5 s, green but over its 30 minute aim, which stays open.
     - CI time in the README; design notes on the benches' run time and
       on the search transient's time step.
   * - R4.9
     - The planted gain-load fault keeps a false comment.
     - minor
     - The patched line states its own length and resistance.
     - reading of the patch.
   * - R4.10
     - Headroom is spent at both ends (``vcn`` 0.205 V at ``ss_cold``,
       saturation 3.1 mV at ``ff_hot``, -1.9 mV at the fast, 1.08 V
       crossing).
     - minor
     - The delay was won in the gain stage, so neither figure moved. The
       crossing case stays listed.
     - ``cascode_headroom``, ``saturation_margin``, ``make crossings``.
   * - R4.11
     - At ``ss_hot`` the most significant decision is taken while ``b``
       and ``vref`` still recover from the calibration capacitor, which
       ``cal`` connects at 0 V.
     - serious
     - While ``cal`` is low the capacitor is held at ``vpre``, a one-unit
       copy of the replica diode, so it meets ``b`` near its level and
       ``vref`` carries nothing more.
     - ``residual_offset`` at ``ss_hot`` over 20 samples.

6 Review of the plan for the modes
==================================

The plan for the programmable threshold and the eight-column array was
reviewed by hand calculation. Its findings are listed in the table below.
Neither mode is built yet, and both stand in the pending list, so a finding
whose part is not built is covered by the bench named in its plan.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 34 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DM1
     - Eight columns sharing one ``vcg`` and ``vcn`` disturb each other by
       about 2 uA at a neighbour's input.
     - serious
     - Each column keeps its own bias generator, replica loop and ``vcn``
       stack.
     - the array bench, not built yet.
   * - DM2
     - Binary-weighted threshold units put all 15 unit errors on code 7.
     - serious
     - Thermometer-coded unary units of about 100 um2.
     - threshold error at codes 1, 7, 8 and 15, not built yet.
   * - DM3
     - A larger M3 for high threshold codes adds uncalibrated error and
       breaks M2's saturation margin at ``ff_hot``.
     - serious
     - Input resistance is measured at ``th`` = 1 and 15 before any
       resizing, and the whole stage scales if needed.
     - ``rin`` at ``th`` = 1 and 15, not built yet.
   * - DM4
     - The delay budget ignored T0's rise with temperature and loads, and
       missed the node ``d2``.
     - serious
     - T0 + 0.92 tau is budgeted with T0 from a loaded ``ss_hot`` run, and
       ``in``, ``d2``, ``b`` and ``vref`` were measured at every corner.
     - ``delay`` at every corner; design note on the input path's time
       constants.
   * - DM5
     - Sequential calibration of eight columns takes 250 cycles.
     - serious
     - One engine runs the eight searches in parallel in 33 cycles.
     - array calibration bench, not built yet.

7 Review of the fourth landing
==============================

The fourth landing (start-up boost, faster gain stage, precharged
calibration capacitor, every locked row met at ``tt``, ``ss_cold``,
``ff_hot`` and ``ss_hot``) was run again from a fresh clone, with 40
mismatch samples of ``calibrate`` at ``ff_hot`` and ``ss_hot``, a 20 us
supply ramp at two corners and runs outside the lock. Two of its eight
findings were refuted by measurement (R5.5, R5.6 in part). The findings on
the margins of the faster channel (R5.1, R5.4, R5.6) were taken up after
the sign-off had been made cheap and robust (R5.2, R5.3, R5.7, R5.8).

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 34 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R5.1
     - The trim no longer covers the untrimmed offset with margin. Over 40
       samples at ``ff_hot`` mean plus and minus 3 sigma spans -3.89 to
       +3.82 uA against the 3.54 uA of the coverage row, which CI's 20
       samples pass by 0.1 uA.
     - serious
     - Taken one contributor at a time, stage 1 against its ``vref``
       replica held half the variance. Larger units at the same W/L slowed
       every ratioed stage that must copy them (12.9 ns at ``ss_hot`` with
       all of them, 9.1 ns with stage 1 and its copies alone), so stage 1
       is six units of the landed size and the load resistor on ``b`` is
       3.5 um long. Over 40 samples mean plus and minus 3 sigma lies
       within -2.76 to +2.57 uA at every corner, and the delay at
       ``ss_hot`` stays at 8.10 ns (design note on the untrimmed offset
       beyond the trim). Power at ``tt`` rose to about 342 uW.
     - ``trim_coverage`` over 20 samples in CI; ``make offset-40``, 40
       samples at every lock corner outside CI.
   * - R5.2
     - The reset rule counted 3 us from the start of the supply ramp, so
       it failed for any ramp longer than about 1 us.
     - minor
     - ``rst_n`` stays low until 3 us after the supply reaches 1.08 V
       with ``ibias`` present, and until the supply has ended its ramp.
       ``startup`` times the settling from the crossing of 1.08 V on a
       200 ns ramp, and from the later of the crossing and the ramp's end
       on a 20 us ramp, where ``vcg`` follows a supply that still rises
       above 1.08 V (design note on the bias on a slow ramp). ``channel``
       releases reset by the same rule.
     - ``startup_time`` and ``startup_slow_ramp`` at every corner.
   * - R5.3
     - CI cost about 260 CPU-minutes, 183 of them in the 80 ``calibrate``
       runs at reltol=1e-4, so a 2-core machine would miss CI's 120
       minutes.
     - serious
     - The injected noise is a held Gaussian current through a shelf and a
       59 MHz pole, so the current at ``in`` has no steps, and the search
       transient runs at reltol=1e-3 again. ``channel``, ``converge`` and
       ``drift`` restore ngspice's trtol of 7 in their search transients,
       which ngspice lowers to 1 whenever XSPICE devices are present
       (design notes on the search transient's time step and on the
       benches' run time).
     - CI time and CPU time in the README.
   * - R5.4
     - The injected noise was flat at 1.2 times the 1 MHz density, and
       noise-flipped decisions left more than 200 nA in one of 40 samples
       at ``ss_hot``.
     - serious
     - The shape follows the calibration spectrum of ``.noise`` (``cal``
       high, capacitor on ``b``) at the four corners from 0.5 to 40 MHz,
       at least 1.2 times the largest of them at every frequency. One
       decision sees 44 to 55 nA rms at the input. Bits 5 and 3 to 0 are
       now decided by the majority of three samples on consecutive edges,
       and the search takes 39 cycles. Over 40 samples the worst residual
       is 109.5 nA at ``ss_hot`` (38 samples with a figure, R5.7) and
       111.8 nA at ``ff_hot`` (design note on the calibration decisions by
       majority).
     - ``residual_offset`` over 20 samples in CI; the FSM's Icarus test;
       ``make calibrate-40``.
   * - R5.5
     - The start-up detector was thought to re-arm the boost in operation.
     - checked
     - none, the measured margin is at least 20 % of the detector's
       current at every corner.
     - reading and the review's run.
   * - R5.6
     - ``vcg`` moves by about 0.3 mV between the reset release and the
       code read at ``ss_hot``.
     - minor
     - Neither the calibration switch nor the trim DAC moves the settled
       bias, which is the same within 0.03 uV at every code and state of
       ``cal``. A step of ``in`` couples about 4 % of itself onto ``vcg``
       through the gate of M2, and the replica loop restores it within
       about 0.7 us. The read follows the fall of ``cal`` by 30 ns, and
       the bench's operating point is solved before the reset state
       arrives, which leaves the MSB samples about 28 nA off at ``ss_hot``
       and stays in the pending list. No circuit was changed (design note
       on the common-gate bias during calibration).
     - ``calibrate`` prints ``vcg_shift_mv``; ``channel`` decides 1 uA
       from the threshold straight after 0 to 20 uA swings.
   * - R5.7
     - The operating point of ``calibrate`` failed outright on one of 40
       samples at ``ss_hot``, and several benches reached theirs only by
       ngspice's transient fallback.
     - serious
     - Every bench reference is drawn out of its diode node by a sink
       whose current falls to zero as the node nears ground and to a fifth
       below a supply of about 0.92 V, and equals the set current to within
       1e-6 at 1.08 V and above. The bias generator has two stable states
       between 0.82 and 0.825 V of supply at full reference current, which
       source stepping could not pass, and the lower current keeps it
       from the fold (design note on the operating-point fallback). Not
       met in full: over 40 samples at ``ss_hot`` samples 21 and 28 gave
       no figure after five recorded attempts, and with the six-unit stage
       1 and the voted search samples 21, 36, 37 and 39 give none. The
       case stays in the pending list.
     - the ngspice logs of the sign-off run and of the crossings, with no
       transient fallback; ``make calibrate-40`` for the 40 samples.
   * - R5.8
     - Power rose from 187 to 283 uW at ``tt`` and is 407 uW at fast MOS,
       1.32 V and 0 C, with no account per block.
     - minor
     - The ``channel`` bench prints the supply current of each block over
       its decision window. Not won back: the six-unit stage 1 of R5.1
       raised the gain stage to 167.6 of 253.7 uA and the power to
       340.4 uW at ``tt``, and to 504 uW at ``ff_cold_hv``. A gain stage
       of lower current is left to a later change.
     - the datasheet's current table; ``channel`` at ``tt`` in CI and at
       ``ff_cold_hv`` by hand.

8 CI runs of the fifth landing
==============================

Three fresh-clone CI runs of the fifth landing, whose circuits and benches
equal those of the run that the README names, went over CI's budget.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 34 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R6.1
     - CI took 38 min 28 s and 283 CPU-minutes, 36 min 47 s and 264.5
       CPU-minutes, then 39 min 22 s and 284.8 CPU-minutes, against 25
       minutes on 8 cores and 180 CPU-minutes; the 80 ``calibrate`` runs
       took 179 of the 264.5.
     - serious
     - Not met. ``calibrate`` searched with trtol=1 and a held noise
       current that sets a breakpoint every 4 ns. Restoring trtol=7, with
       the held current or with the noise as sines of its spectrum, took a
       fifth to half off a run, but four of five recorded attempts stopped
       one or two of their runs with a time step too small, and the fifth
       would still leave CI over its budget. The benches are unchanged and
       the budget stays in the pending list (design note on the CI run time
       over its budget).
     - CI time and CPU time in the README.
