# Gain stage current above its budget at ff_hot

The ratioed first two stages draw current whenever their input is high, and
all four stages conduct when b sits exactly at the trip. At ff_hot the first
cut drew 13 to 16 uA with b 10 mV off the trip and 50 uA with b exactly at
it, against about 10 uA planned (hand runs of the block alone). Reaching 0.5 ns
at ss_cold needs about 8.5 uA in the two loads, and a grounded-gate long PMOS
carries about 1.8 times as much at ff_hot, mostly from the higher supply.
Loads derived from a long NMOS reference did no better. The excess is left in
place, because the channel's power is well inside its 400 uW limit, and is
reviewed again with the corners.
