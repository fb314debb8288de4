* =============================================================================
* isource.sp    Bench current source, cascoded kit PMOS mirror
* =============================================================================

* The bench pulls its reference current out of node ref. Devices carry mm_ok=0
* because the bench's sources are not part of the channel's mismatch sample.
* The ideal 0.25 V shift biases both cascodes, so the source stays above
* 20 Mohm down to 0.4 V below vdd at 20 uA.
.subckt tb_isource out ref vdd
XMA  n1   ref  vdd  vdd  sg13_lv_pmos w=20u l=2u ng=4 as=3.4p ad=3.04p ps=21.36u pd=15.04u mm_ok=0
XMB  ref  gc   n1   vdd  sg13_lv_pmos w=20u l=1u ng=4 as=3.4p ad=3.04p ps=21.36u pd=15.04u mm_ok=0
XMC  n2   ref  vdd  vdd  sg13_lv_pmos w=20u l=2u ng=4 as=3.4p ad=3.04p ps=21.36u pd=15.04u mm_ok=0
XMD  out  gc   n2   vdd  sg13_lv_pmos w=20u l=1u ng=4 as=3.4p ad=3.04p ps=21.36u pd=15.04u mm_ok=0
VSH  ref  gc   0.25
.ends tb_isource

* The column's cell current switches within a nanosecond, so its source uses
* small devices whose gate node settles fast.
.subckt tb_isource_fast out ref vdd
XMA  n1   ref  vdd  vdd  sg13_lv_pmos w=3u  l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u mm_ok=0
XMB  ref  gc   n1   vdd  sg13_lv_pmos w=3u  l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u mm_ok=0
XMC  n2   ref  vdd  vdd  sg13_lv_pmos w=3u  l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u mm_ok=0
XMD  out  gc   n2   vdd  sg13_lv_pmos w=3u  l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u mm_ok=0
VSH  ref  gc   0.25
.ends tb_isource_fast

* Sink for currents drawn out of the input node. The 0.15 V shift keeps its
* cascode saturated down to about 0.25 V at the output.
.subckt tb_isink out ref vss
XMA  n1   ref  vss  vss  sg13_lv_nmos w=10u l=4u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.38u mm_ok=0
XMB  ref  gc   n1   vss  sg13_lv_nmos w=10u l=2u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.38u mm_ok=0
XMC  n2   ref  vss  vss  sg13_lv_nmos w=10u l=4u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.38u mm_ok=0
XMD  out  gc   n2   vss  sg13_lv_nmos w=10u l=2u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.38u mm_ok=0
VSH  gc   ref  0.15
.ends tb_isink

* Reference sink for the bench sources above. The ideal source that sets the
* current is placed from node set to ground, and this sink draws that current
* out of the diode node ref. An ideal sink drives the diode node far below
* ground while ngspice steps the supply or gmin, so the current falls to zero
* as ref comes within about 50 mV of ground. Below a supply of 1 V the current
* also drops to a fifth of its value, as a real reference does, because at
* full current the bias generator has two states at about 0.82 V (ss_hot),
* which source stepping cannot pass. With no current at all the replica
* amplifier's output floats at low supply, and source stepping fails at
* ss_cold. At a supply of 1.08 V and above, with ref above 0.1 V, the current
* is the set current to within 1e-6 of it.
.subckt tb_refsink ref set vdd
VSET set  0    0
BREF ref  0    i = -i(VSET) * 0.5 * (1 + tanh((v(ref) - 0.03) / 0.01))
+                  * (0.6 + 0.4 * tanh((v(vdd) - 0.95) / 0.015))
.ends tb_refsink
