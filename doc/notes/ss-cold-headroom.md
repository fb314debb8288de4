# Common-gate stack does not fit at ss_cold

At ss_cold (1.08 V, 0 C) the first sized core gave these levels in a DC run
with ideal bench sources (schematic, at 10 uA of column current):

| node | tt | ss_cold | ff_hot |
|---|---|---|---|
| v(in) | 0.387 V | 0.425 V | 0.337 V |
| vcg | 0.724 V | 0.818 V | 0.584 V |
| vcn | 0.931 V | 0.983 V | 0.816 V |
| vbpc | 0.274 V | 0.161 V | 0.371 V |
| replica current | 30.5 uA | 26.2 uA | 32.4 uA |
| systematic offset | -0.04 uA | -3.04 uA | +0.43 uA |

M2C needs about 0.47 V of gate-source voltage at 30 uA with its source near
0.5 V, so `vcn` reaches 0.98 V and leaves its PMOS feed 0.1 V, where it is in
triode. The PMOS cascode bias falls to 0.16 V, which pushes M3CR of the
replica into triode as well. The replica then carries 26 uA instead of 30 uA
and the channel trips 3 uA early. The stack is therefore over budget at
ss_cold by roughly 0.1 V. The design was continued at tt. The corner work
must lower the stack (a wider or lower-threshold M2C, a smaller M2 drain-source
voltage, or a lower v(in) at ss_cold) and generate `vbpc` so that it tracks
M3 across corners.

The stack was lowered in the corner work. The stage current went from 30 to
20 uA, M1 was widened to 24 um by 2 um, M2C became 48 um by 2 um, where the
threshold is lower, and M3 became 60 um by 1.5 um (W/L of 40). The `vcn` margin
is then 0.204 V at ss_cold, and the systematic offset is within 0.3 uA at all
three corners (operating points of the nominal sample, schematic core, and the
`rin` bench on the extracted core).
