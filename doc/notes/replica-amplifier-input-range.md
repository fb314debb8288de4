# Replica amplifier starved after power-up at ss_hot

After the 200 ns supply ramp `vcg` took 9.7 us at ss_hot to come within
0.2 mV of its final 0.606 V, and the trim DAC's output 5.3 us to come within
half an LSB (first start-up deck, 12 us transient, ss_hot, schematic, run
`diag_sch_sshot`). The amplifier's tail carried its full 0.95 uA, but only
0.31 to 0.37 uA reached `vcg`.

With `vcg` low the replica's M2R carries almost nothing, so the 20 uA of M3R
lifts `br` to 1.04 V, 40 mV below `vdd`, and drags `vtrip` through XRR from
its 0.67 V up to 0.81 V. The table below gives the amplifier's nodes during
the slew.

| Time | `br` | `vtrip` | `oa` | `ot` | XMOA drain-source | XMOE | XMOH |
|---|---|---|---|---|---|---|---|
| 0.5 us | 1.038 V | 0.807 V | 0.558 V | 0.554 V | 3.9 mV | 0.64 uA | 0.27 uA |
| 2 us | 1.038 V | 0.806 V | 0.558 V | 0.554 V | 4.0 mV | 0.64 uA | 0.31 uA |
| 5 us | 1.022 V | 0.800 V | 0.556 V | 0.552 V | 4.4 mV | 0.65 uA | 0.33 uA |

The input pair follows `br` up, so `ot` sits within 4 mV of `oa`, the
drain of XMOA, which the PMOS diode XMOC holds about 0.52 V below `vdd`.
XMOA is then in deep triode and passes only what XMOC carries at that drop.
XMOB, whose gate is 0.23 V lower, takes the rest of the tail, and XMOF and
XMOG mirror it into XMOH, which pulls `vcg` down against XMOE. The
self-biased references were settled by 0.2 us (`vbp` 0.632 V against 0.630
V, `nb` 0.352 V against 0.350 V), so they do not hold the loop. At ss_cold
the pair's higher threshold leaves XMOA more room, which is why the same
slew took 5.3 us there.

The DAC is slow for two reasons. Its diode discharges the gates of all its
units with 2 uA, which took until 2 us (see the note on the DAC start-up
pull-down). The fixed sink's cascode XMNFC sits in triode while `in` is low,
and `in` only reaches its level of 0.31 V once `vcg` has settled.

## Fix

A start-up boost in the bias generator charges `vcg` directly. XMSC, a copy
of XM1R at 3/24 of its width, compares the replica's current with the 2 uA
of XMSR, a copy of the PMOS reference finger. While the replica carries less
than about 80 % of its 20 uA, `sx` is high, the inverter XMSIN and XMSIP
pulls `sxb` low, and XMSP sources several microamps into `vcg`. Once the
replica reaches that current, `sx` falls to about 0.1 V, `sxb` rises to
`vdd` and XMSP is off, so the amplifier finishes the last tens of millivolts
on its own. The compensation, the tail and the pair are unchanged, so the
loop's step response is too.

The five devices are drawn in the bottom NMOS row and the top PMOS row of
the core, so the extracted wiring on `in` and `b` stays at 36.6 fF and
15.6 fF as before. The settling times after the fix are given below
(startup bench, extracted core, runs `a7x_startup_CORNER`).

| Corner | `vcg` | DAC | Settled |
|---|---|---|---|
| tt | 1.06 us | 1.58 us | 1.58 us |
| ss_cold | 1.00 us | 1.74 us | 1.74 us |
| ff_hot | 1.31 us | 1.36 us | 1.36 us |
| ss_hot | 1.29 us | 1.93 us | 1.93 us |

Over mismatch seeds 1 to 5 at ss_hot the bias settles in 1.91 to 1.93 us
(startup bench, extracted core, run `a6x_startup_mc_ss_hot`), and the
channel bench at ss_hot, still releasing reset at 6.2 us, settles on code 32
in 33 cycles with no wrong decision (extracted core, run
`a7x_channel_ss_hot`).
