# Replica cascodes at the wrong drain voltage

The diode-connected replica closed its loop with M3CR's drain at `vcg`, while
`b` sits at the first gain stage's trip. At ss_cold `vcg` was 0.83 V and `b`
0.68 V, so M3CR was in triode and the replica carried 1 uA less than M3
(operating point of the nominal sample, schematic). At ff_hot the relation
turns round, and M2CR was near triode instead.

The replica's upper node `br` is now its own node, held at the trip level by an
amplifier that drives `vcg`. The trip level comes from a copy of the first gain
stage inside the bias generator. `br` then sits within 8 mV of `b`'s level at
every corner.
