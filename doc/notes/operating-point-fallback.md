# Operating points found only by the transient fallback

At ss_hot and ss_cold the saturation bench reaches both of its operating
points, the first point of its DC sweep and the operating point at the trip,
only by ngspice's transient fallback. Dynamic gmin stepping, true gmin
stepping and source stepping all fail first (saturation bench at ss_hot and
ss_cold, schematic core, sign-off configuration). At tt and ff_hot both
points converge by dynamic gmin stepping. The margins are 22.7 mV at ss_hot
and 31.9 mV at ss_cold, and they did not move in any attempt below.

The failure was traced on a copy of the ss_hot deck reduced to its first
operating point (plain ngspice, schematic core):

| Attempt | Result |
|---|---|
| `.nodeset` of the third bench reference node (`ical_ref`, at vdd - 0.6 V as the other two) | fallback |
| `itl1` up to 1000, `itl6` and `srcsteps` up to 500, `gminsteps` up to 200, `reltol` 1e-3, `gmin` 1e-11, `rshunt` 1e10 and 1e12, KLU | fallback |
| operating point at column currents of 0, 4, 10, 16 and 20 uA | fallback at each |
| supply swept up from 0 V in 10 mV steps | fallback from 20 mV on, because the ideal bench sinks then pull their diode nodes far below ground |
| bias generator alone with the bench sources | fallback; converges directly with a `.nodeset` of the six nodes of the replica amplifier (`vcg`, `br`, `oa`, `ob`, `og`, `ot`) |
| whole deck with a `.nodeset` of those six nodes, the DAC's bias nodes and `b` | fallback |
| whole deck with a `.nodeset` of every node of the core and the DAC (130 nodes) and `ith`, at the values of the fallback's solution | converges directly |

The replica amplifier's loop is the first obstacle, and the DAC's two
regulated loops are the second. Only a nodeset of every core and DAC node,
with values copied from a converged run, gave a direct operating point. Such
a list would break as soon as the core's devices or node names change, and
ngspice cannot carry one analysis's solution into the start of the next, so
the deck is left as it is.

The calibrate bench at tt converges by dynamic gmin stepping in every
analysis (seeds 1 and 2, extracted core). At ss_hot every one of its five
analyses (the transient's operating point and the four DC sweeps) falls back
for both seeds, and ngspice reports singular matrices at internal nodes of
the extracted core's `rppd` resistors (`nr1#i1`) and at the noise nodes of
PSP devices (`#NOI`) on the way. Its residuals there, 173.2 and 1.8 nA, come
from the sweeps that follow the fallback. The converge and drift benches fall
back the same way at ss_hot (11 and 4 to 5 analyses a run) and not at tt,
and the channel bench does not fall back at tt or ss_cold. A fallback point
is not a solution, which the sweeps now keep out of their range (see the
note on the false trip at the start of a sweep).
