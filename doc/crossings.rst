=========================
tekcmp corner crossings
=========================

1 Corners
=========

Each block's shortest bench is run once at the crossings that the
specification's ranges allow, beyond the four sign-off corners. The corners
are defined in ``crossings/crossings.toml`` and listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ``ss_cold_hv``
     - slow
     - 1.32 V
     - 0 C
     - worst case
   * - ``ff_hot_lv``
     - fast
     - 1.08 V
     - 100 C
     - best case
   * - ``ss_cold_bcs``
     - slow
     - 1.08 V
     - 0 C
     - best case
   * - ``ff_hot_wcs``
     - fast
     - 1.32 V
     - 100 C
     - worst case
   * - ``ss_hot_bcs``
     - slow
     - 1.08 V
     - 100 C
     - best case
   * - ``ff_cold_hv``
     - fast
     - 1.32 V
     - 0 C
     - best case

2 Results
=========

The figures below come from one run of each block's shortest bench at each
crossing on 2026-12-26 (``signoff sim crossings/crossings.toml`` with the
benches of ``make crossings``, one run folder a corner), on the present
design with the core extracted from its layout and every other block
schematic. The benches were ``rin``, ``saturation``, ``replica_loop``,
``dac_loop``, ``startup``, ``delay`` and ``channel`` (power-up, calibration
with the FSM in co-simulation, 19 decisions and the residual at the settled
code). No analysis of these runs reached its operating point by ngspice's
transient fallback (their ngspice logs).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ``ss_cold_hv``
     - ``ff_hot_lv``
     - ``ss_cold_bcs``
     - ``ff_hot_wcs``
     - ``ss_hot_bcs``
     - ``ff_cold_hv``
   * - Wrong decisions
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Calibration cycles
     - at most 40
     - 33
     - 33
     - 33
     - 33
     - 33
     - 33
   * - Residual after power-up
     - at most 200 nA
     - 7.1 nA
     - 44.5 nA
     - 17.4 nA
     - 43.5 nA
     - 16.6 nA
     - 17.3 nA
   * - Supply power
     - reported
     - 346.6 uW
     - 228.2 uW
     - 206.8 uW
     - 360.2 uW
     - 192.7 uW
     - 406.9 uW
   * - Delay, worst edge
     - at most 10 ns
     - 5.74 ns
     - 6.41 ns
     - 6.16 ns
     - 6.13 ns
     - 7.49 ns
     - 4.74 ns
   * - DC input resistance
     - at most 10 kohm
     - 1.28 kohm
     - 1.65 kohm
     - 1.29 kohm
     - 1.64 kohm
     - 1.72 kohm
     - 1.24 kohm
   * - ``vcn`` below ``vdd``
     - at least 0.2 V
     - 0.439 V
     - 0.481 V
     - 0.203 V
     - 0.720 V
     - 0.281 V
     - 0.637 V
   * - Nominal offset at code 32
     - within 500 nA
     - 434 nA
     - -364 nA
     - 282 nA
     - -277 nA
     - 81 nA
     - -82 nA
   * - Saturation margin
     - at least 0 V
     - 36.9 mV
     - **-1.8 mV**
     - 33.8 mV
     - 1.3 mV
     - 5.1 mV
     - 12.3 mV
   * - Replica loop overshoot
     - at most 10 %
     - 0.02 %
     - 0.09 %
     - 0.005 %
     - 0.007 %
     - 0.22 %
     - 0 %
   * - DAC sink and feed loop overshoot
     - at most 10 %
     - 0.02, 0.54 %
     - 0.01, 0.95 %
     - 0.03, 0.59 %
     - 0.01, 1.05 %
     - 0.01, 0.85 %
     - 0.02, 0.54 %
   * - DAC sink error
     - at most 0.25 LSB
     - 0.009 LSB
     - 0.127 LSB
     - 0.001 LSB
     - 0.161 LSB
     - 0.014 LSB
     - 0.010 LSB
   * - Start-up, 200 ns ramp
     - at most 4 us
     - 1.67 us
     - 1.56 us
     - 1.63 us
     - 1.47 us
     - 1.80 us
     - 1.16 us
   * - Start-up, 20 us ramp
     - at most 2 us
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0

3 Findings
==========

Every block works at every crossing, and one row is missed. At
``ff_hot_lv``, M2 and its replica have 1.8 and 1.2 mV less drain-source
voltage than their saturation voltage, because the fast, hot devices need
more of the low supply for M2C. Raising ``vcn`` would take the 0.2 V margin
of ``vcn`` below ``vdd`` at ``ss_cold``, which is 0.205 V today and 0.203 V
at ``ss_cold_bcs``. Both devices see the same drain voltage, so the replica
still matches the stage, and the channel there calibrates and decides
without error. The case is listed in the pending list of the sign-off.

The supply power at ``ff_cold_hv`` is 406.9 uW. The specification states
power at the typical corner only, where it is 283.0 uW, and the gain stage
draws most of the rise (the datasheet's table of supply current per block).
The saturation bench also reports the threshold mirror's cascodes, whose
drain-source voltage lies 0.10 to 0.12 V below their saturation voltage at
``ff_hot_lv`` and at the sign-off corner ``ff_hot``, while the mirror's own
devices keep 1 to 14 mV. These cascodes are not in the saturation row.
