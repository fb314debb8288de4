# Skewed CMOS first inverter cannot trip high enough at ss_cold

A CMOS first inverter skewed towards a high trip could not trip above about
0.58 V at ss_cold within an input capacitance of 1.5 fF. At 1.08 V and 0 C its
PMOS needs about 0.5 V of drive to carry useful current. The first two stages
are therefore ratioed: an NMOS input against a long PMOS whose gate is on vss,
so the trip follows the NMOS threshold (0.64 V at tt, 0.69 V at ss_cold and
0.56 V at ff_hot for the first sizes, hand runs of the block alone).
