# Replica amplifier could not pull vcg low enough at ff_hot

The first replica amplifier was a five-transistor stage with an NMOS pair. At
ff_hot `vcg` must sit near 0.44 V, but the pair's tail was at 0.43 V with the
inputs at 0.69 V, so the output stopped at its floor, the loop opened and the
trip moved to 16.7 uA (operating point at ff_hot, schematic). A symmetric
amplifier, whose output is the drains of two mirror copies, swings from about
0.15 V to 0.15 V below vdd and holds the loop at every corner.
