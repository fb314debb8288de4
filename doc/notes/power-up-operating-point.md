# Power-up benches started from a powered channel

The rig's supply sources had a DC value of `vdd` and a ramp from `vdd_start`.
ngspice takes the operating point from the DC value, so the `channel` and
`startup` benches started from a channel solved at the full supply, which
then dropped to 0 V at time 0 and ramped up again. Charge left on the 5 pF
of `vcg` could then shorten the settling that these benches show.

The DC value is now `vdd_start` as well, so a power-up bench starts from an
unpowered channel. The `startup` bench at ss_hot gave the same settling time
as before (1.93 us, extracted core). The `channel` bench sets `vdd_start` to
the supply before its trip sweep, which would otherwise run unpowered.
