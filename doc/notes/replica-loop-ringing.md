# Replica loop ringing on the drawn core

The replica loop rang after a 2 % step of the bias current: 18 % overshoot at
ff_hot on the schematic and 89 % on the extracted core, where wiring adds to
the large M2CR drain on `br` and pulls its pole down to the amplifier's own
poles (`replica_loop` bench). A smaller tail current helped little, because the
amplifier's mirror poles fall with it. `vcg` is now the dominant pole, with an
NMOS gate capacitor of 160 um by 4 um (about 5 pF), and the replica resistor is
10 um long (about 29 kohm at tt) instead of 17 um. The overshoot is then 0.01 %
at tt, 3.6 % at ss_cold and 0.2 % at ff_hot (`replica_loop` bench, extracted
core). The shorter resistor doubles the current that the amplifier's offset
drives through it, which adds about 0.1 uA to the systematic offset.
