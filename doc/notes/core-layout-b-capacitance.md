# Wiring and drain capacitance on b in the core layout

The first cut of the core layout placed every finger as its own single-gate
PCell, left-aligned its rows and ran every track to the bus columns at the
right edge. Its extraction (`signoff extract` of `tekcmp_core`, extracted
layout) gave the wiring capacitances below. Each separate finger also carried
its own drain, so the M2C drain area on `b` grew from the schematic's 9.12 pm2
to 16.3 pm2.

| Net | First cut | Now |
|---|---|---|
| `b`, wiring | 65.5 fF | 15.5 fF |
| `in`, wiring | 117.3 fF | 36.6 fF |
| M2C drain area | 16.3 pm2 | 9.12 pm2 |

The wiring of the first cut alone was three times the whole load on `b` in the
results table of the README (21.2 fF at tt, `delay` bench, schematic). The
matched groups on `b` and `in` (M1, M2, M2C, M3C, the threshold mirror's
cascodes and their replicas) are now drawn as two-gate units that share their
middle strip, which is the drain on `b` or the node on `in`. The rows are
aligned to the bus, and the tracks of `b` and `in` are spaced 0.9 um from their
neighbours. The delay and input resistance rows have not been run on the
extracted core yet.
