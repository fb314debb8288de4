# Time constants of the input path at the trip

The input path carries a column current step from `in` through M2 and M2C to
`b`, where the gain chain reads it. Its time constants were measured at the
trip (code 32, half-LSB sink on, `cal` low, column current at the DC trip)
with a scratch AC deck, `build/speed/poles/poles_ext.sp`, which injects a
small-signal current into `in`, `b` or `vref` in turn. The core is extracted
and the gain stage, with its wire loads, is schematic. The quantities are
defined below.

| Quantity | Definition |
|---|---|
| R | node impedance at 10 kHz for a current injected into the node |
| C local | capacitance from the node impedance at 2 GHz |
| τ | 1/(2π f) at the -3 dB point of the node's own impedance |
| C band | τ / R, the capacitance that the node shows near its own pole |
| τ of `d2` | (M2C source and M2 drain capacitance) / (gm + gmb of M2C), from the operating point of the schematic core (`poles_op` deck) |
| τ of `vref` | phase lag from `b` to `vref`, which is (RL ∥ replica diode) × C of `vref` |
| τ path | 1/(2π f) at the -3 dB point of the transimpedance from `in` to `b` |

## 1 Landed design with the wire loads

The landed gain stage (one-unit replica, 7 um load resistor) with the wire
loads gave the time constants below (runs `build/speed/poles_ext_CORNER`,
and `op_base_CORNER` for `d2`).

| Corner | `in` R | `in` C local | `in` τ | `d2` C | `d2` 1/gm | `d2` τ | `b` R | `b` C local | `b` C band | `b` τ | replica diode | `vref` τ | τ path |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.26 kohm | 615 fF | 0.77 ns | 277 fF | 2.32 kohm | 0.64 ns | 37.3 kohm | 70 fF | 96 fF | 3.57 ns | 14.8 kohm | 0.05 ns | 4.29 ns |
| ss_cold | 1.19 kohm | 604 fF | 0.73 ns | 281 fF | 2.18 kohm | 0.61 ns | 46.7 kohm | 72 fF | 110 fF | 5.13 ns | 17.3 kohm | 0.06 ns | 5.86 ns |
| ff_hot | 1.49 kohm | 634 fF | 0.97 ns | 276 fF | 2.78 kohm | 0.77 ns | 29.7 kohm | 69 fF | 92 fF | 2.72 ns | 15.4 kohm | 0.04 ns | 3.76 ns |
| ss_hot | 1.59 kohm | 601 fF | 1.00 ns | 276 fF | 2.91 kohm | 0.80 ns | 46.8 kohm | 75 fF | 123 fF | 5.75 ns | 23.8 kohm | 0.07 ns | 6.74 ns |

`b` holds most of the path's time constant at every corner. Its resistance
is the load resistor plus the replica diode, and at ss_hot the diode alone
is 24 kohm, half of the total. `vref` itself is fast, because the replica's
own capacitance is about 9 fF. `b` shows 1.3 to 1.6 times more capacitance
near its pole than at 2 GHz, so the drawn core's 55 fF with the loads is not
the whole load. At ss_hot the schematic core gave 56 fF local and 102 fF in
band (run `build/speed/poles_sch_ss_hot`), so the in-band part comes mostly
from the devices, not from the wiring. `in` adds 0.7 to 1.0 ns through the
gate area of M1 and M2 with the column's 100 fF. `d2` adds 0.6 to 0.8 ns on
the schematic core, and the extracted wiring on `d2` (about 35 fF) adds
about an eighth to that. Note that the AC path τ at ss_cold (5.9 ns) is
smaller than the model bench's fitted τ (7.4 ns), because the fit takes the
whole large-signal step with one pole and puts the other nodes into it.

## 2 Resized gain stage

The resized gain stage (four-unit replica, 3 um load resistor, two-unit
stages 1 and 2, calibration switch still 1 um wide) gave the time constants
below on the same deck (runs `build/speed/final_poles_CORNER`).

| Corner | `in` τ | `b` R | `b` C local | `b` C band | `b` τ | replica diode | τ path |
|---|---|---|---|---|---|---|---|
| tt | 0.75 ns | 13.7 kohm | 75 fF | 97 fF | 1.33 ns | 3.7 kohm | 2.23 ns |
| ss_cold | 0.70 ns | 17.4 kohm | 77 fF | 110 fF | 1.92 ns | 4.4 kohm | 2.66 ns |
| ff_hot | 0.94 ns | 10.2 kohm | 75 fF | 89 fF | 0.92 ns | 3.9 kohm | 2.23 ns |
| ss_hot | 0.96 ns | 16.4 kohm | 79 fF | 121 fF | 1.98 ns | 6.0 kohm | 3.07 ns |

`in` and `d2` are now about as large as `b`. Of the 8.05 ns at ss_hot,
about 4.6 ns pass before `b` crosses its trip level and 3.3 to 3.4 ns in the
gain chain (run `build/speed/v5_probe_ss_hot`, the same circuit with the
0.5 pF calibration capacitor, which is switched off during the delay).
