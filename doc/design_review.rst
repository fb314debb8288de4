=============================
tekcmp design review findings
=============================

1 Scope
=======

The channel plan was reviewed twice before and during the first
transistor-level build, by hand calculation only. Each finding below names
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
     - ``.noise`` run with the datasheet (pending).
   * - DR12
     - A_VT was used per device instead of per pair.
     - minor
     - The offset budget uses the pair coefficients.
     - ``calibrate`` untrimmed offset over 10 samples.
   * - DR13
     - A planted fault on ``residual_offset`` adds 30 runs to CI.
     - minor
     - Circuit faults are aimed at ``delay``, ``rin`` and ``model``.
     - The faults themselves (pending).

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
     - M2C was made 16 um wide, and ``b`` is held near the first
       inverter's trip by a resistive load, so the wide drain costs less
       delay. The stack still does not fit at ``ss_cold`` (the ``vcn``
       feed leaves saturation), which stays open for the corner work.
     - ``delay`` (``cb_ff``); project row ``cascode_headroom`` on the
       ``rin`` bench, listed as pending.
   * - R2.2
     - Stepping 1 uA about the channel's own trip point hides the
       overdrive that a 200 nA residual offset takes from one edge.
     - serious
     - ``delay`` starts each edge 1.2 uA on one side of the trip and ends
       it 0.8 uA on the other, so the row holds for every calibrated
       channel.
     - ``delay``.
