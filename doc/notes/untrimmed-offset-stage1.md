# Untrimmed offset beyond the trim after the faster gain stage

After the gain stage was sped up, 40 samples of the untrimmed offset at
ff_hot gave a sigma of 1.28 uA and a mean plus and minus three sigma of
-3.89 to +3.82 uA, against the 3.54 uA of the `trim_coverage` row. At tt the
same record gave -2.50 to +3.20 uA (runs `build/off_base_ff` and
`build/off_base_tt` of `make offset-40`'s bench, extracted core, gain stage
on the schematic). The load resistor on `b` had fallen from about 30 to
10 kohm, so every millivolt of trip mismatch between the gain chain and its
replica cost three times more input current than before.

## 1 Contributors

Each contributor was measured alone, with the kit's `mm_ok=0` on every other
device of the channel, in scratch copies of the runs above (20 samples each,
`build/contrib`). Turning mismatch off removes random draws, so each group
sees its own set of draws, not the one of the full run. The table below
lists the sigma of the untrimmed offset per group.

| Group | ff_hot | tt |
|---|---|---|
| Stage 1 (two units) | 812 nA | 552 nA |
| Stage 1 NMOS only | 685 nA | |
| Stage 1 PMOS only | 366 nA | |
| `vref` replica (four units) | 421 nA | 306 nA |
| `vref` replica NMOS only | 439 nA | |
| `vref` replica PMOS only | 214 nA | |
| Stages 2 to 4 | 291 nA | |
| Stage 2 | | 121 nA |
| Stage 2 NMOS only | 198 nA | |
| Stage 2 PMOS only | 105 nA | |
| Stages 3 and 4 | | 41 nA |
| Replica amplifier of the bias generator | 278 nA | 256 nA |
| M1 | 162 nA | 173 nA with M1R |
| M1R | 166 nA | |
| M2 | 159 nA | 247 nA with M2R |
| M2R | 157 nA | |
| M3 | 112 nA | 120 nA with M3R |
| M3R | 113 nA | |
| Threshold mirror | 116 nA | 146 nA |
| Trim DAC at code 32 | 33 nA | 37 nA |
| Rest of the bias generator and XRR | 16 nA | 21 nA |
| Cascodes M2C, M3C and their replicas | 6 to 10 nA each | 9 nA together |
| Trip reference XNT, XPT | 4 nA | 4 nA |
| Load resistor XRL | 3 nA | 2 nA |

The gain chain against its replica holds about four fifths of the variance
at ff_hot and two thirds at tt, and stage 1 alone about half. The trip
reference of the bias generator only sets the drain level of the replica
cascodes, so its mismatch hardly matters.

## 2 Larger units

Larger units at the same W/L were tried first. A unit of 0.8u/2u NMOS and
0.6u/1.4u PMOS trips 22 to 35 mV below the 0.4u/1u and 0.3u/0.7u unit
(self-biased unit alone, schematic, 22 mV at ff_hot and 35 mV at ss_cold,
scratch decks in `build/unit`), so stages 2 and 3 must use the same unit as
stage 1 or `b` no longer trips at the replica level. The delay at ss_hot, the slowest corner, is listed
below for each attempt (`delay` bench, extracted core).

| Attempt | Delay at ss_hot | Untrimmed at ff_hot, 40 samples | Runs |
|---|---|---|---|
| Landed gain stage | 8.12 ns | -3886 to 3820 nA | `build/var/base`, `build/off_base_ff` |
| Every ratioed unit 0.8u/2u and 0.6u/1.4u, stages 2 and 3 too | 12.91 ns | not run | `build/dA_ss_hot` |
| Stage 1, replica, `vpre` and XNT/XPT enlarged, stages 2 and 3 not | 9.10 ns | not run | `build/dC_ss_hot` |
| Every PMOS load 0.6u/1.4u | 8.72 ns | -3882 to 3335 nA | `build/var/t1` |
| Stage 1 of four units | 7.88 ns | -3405 to 3046 nA | `build/var/t4` |
| Stage 1 of six units | 7.92 ns | -2951 to 2806 nA | `build/var/t6` |
| Stage 1 of six units, load resistor 3.5 um | 8.10 ns | -2760 to 2568 nA | `build/var/t6r` |

A larger unit carries the same current over four times the gate area, so
each ratioed stage drives its successor four times slower. With every unit
enlarged, stage 1 took 3.3 ns from the trip of `b` to its own trip in place
of 0.94 ns. With only stage 1 and its copies enlarged, the trip at ss_hot
moved by 0.65 uA, and the delay still missed 8.5 ns. Larger PMOS loads add
drain capacitance on every stage output and remove only the smaller PMOS
part of the mismatch.

## 3 Fix

Stage 1 is now six units of the landed size, and the load resistor is
3.5 um (7 squares, about 12 kohm at tt). More units divide the trip
mismatch of stage 1 and also drive stage 2 harder, so the chain gets faster
while `b` gains four unit gates. The time won pays for the longer resistor,
which divides every trip mismatch of the chain by a larger resistance. The
replica, `vpre`, the trip reference and stages 2 and 3 keep the same unit,
so every trip still matches. The four added units draw about 44 uA at tt
(estimate from the unit current).

The final gain stage gives the untrimmed offset below over 40 samples (run
`build/offset-40` of `make offset-40`, extracted core).

| Corner | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma |
|---|---|---|---|---|
| tt | 301 nA | 693 nA | -1777 nA | 2380 nA |
| ss_cold | 547 nA | 608 nA | -1276 nA | 2369 nA |
| ff_hot | -96 nA | 888 nA | -2760 nA | 2568 nA |
| ss_hot | 304 nA | 584 nA | -1449 nA | 2057 nA |

The delay is then 5.88, 6.93, 5.70 and 8.10 ns at tt, ss_cold, ff_hot and
ss_hot (runs `build/delay_final` and `build/delay_final_ss_hot`, worst
edge). Over 20 samples of `calibrate` at tt the worst residual is 96.1 nA
and the coverage span -1711 to 2202 nA (run `build/calibrate_final_tt`).
