=============================
tekcmp design review findings
=============================

1 Scope
=======

The channel plan was reviewed twice before and during the first
transistor-level build, by hand calculation only, and the first landing was
reviewed again from its own runs. Each finding below names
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
       of ``dout``. Calibration takes 33 cycles.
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

