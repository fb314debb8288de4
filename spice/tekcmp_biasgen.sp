* =============================================================================
* tekcmp_biasgen.sp    Bias generator with common-gate replica
* =============================================================================

.subckt tekcmp_biasgen ibias vbp vbpc vcg vcn vcas ibn vdd vss

* -----------------------------------------------------------------------------
* Input mirror
* -----------------------------------------------------------------------------

* Self-biased cascode: the drop across XRB puts the cascode gate one saturation
* voltage above the bottom gate, so the copy sees the drain voltage of XMNB.
XRB   ibias nb    vss  rppd  w=0.5u l=27u
XMNBC nb    ibias nbm  vss  sg13_lv_nmos w=8u   l=0.5u ng=2   as=2.72p  ad=1.52p  ps=17.36u pd=0.76u
XMNB  nbm   nb    vss  vss  sg13_lv_nmos w=8u   l=2u   ng=2   as=2.72p  ad=1.52p  ps=17.36u pd=0.76u
XMNPC vbpc  ibias npm  vss  sg13_lv_nmos w=8u   l=0.5u ng=2   as=2.72p  ad=1.52p  ps=17.36u pd=0.76u
XMNP  npm   nb    vss  vss  sg13_lv_nmos w=8u   l=2u   ng=2   as=2.72p  ad=1.52p  ps=17.36u pd=0.76u

* -----------------------------------------------------------------------------
* PMOS reference, 10 uA
* -----------------------------------------------------------------------------

* Self-biased cascode again: the drop across XRP sets vbpc, so M3 and every
* copy of XMPR keep about 0.2 V across them. Every vbp copy is built from the
* same 6u/1.5u finger at 2 uA.
XMPR  pr    vbp   vdd  vdd  sg13_lv_pmos w=30u  l=1.5u ng=5   as=6.6p   ad=6.6p   ps=15.4u  pd=15.4u
XMPRC vbp   vbpc  pr   vdd  sg13_lv_pmos w=6u   l=0.5u ng=2   as=2.04p  ad=1.14p  ps=13.36u pd=0.76u
XRP   vbp   vbpc  vss  rppd  w=0.5u l=58u

* -----------------------------------------------------------------------------
* Replica of the comparator stage, 20 uA
* -----------------------------------------------------------------------------

* Every device equals its twin in tekcmp_cgc. The amplifier holds the replica's
* upper node br at the gain stage's trip level, where b sits at the decision,
* so both cascodes see the drain voltages of the real stage.
XM3R  p3r   vbp   vdd  vdd  sg13_lv_pmos w=60u  l=1.5u ng=10  as=13.2p  ad=11.4p  ps=24.4u  pd=3.8u
XM3CR br    vbpc  p3r  vdd  sg13_lv_pmos w=12u  l=0.5u ng=4   as=3.18p  ad=2.28p  ps=14.12u pd=1.52u
XM2CR br    vcn   d2r  vss  sg13_lv_nmos w=48u  l=2u   ng=8   as=10.9p  ad=9.12p  ps=27.6u  pd=3.04u
XM2R  d2r   vcg   inr  vss  sg13_lv_nmos w=40u  l=1u   ng=8   as=9.1p   ad=7.6p   ps=23.64u pd=3.04u
XM1R  inr   inr   vss  vss  sg13_lv_nmos w=24u  l=2u   ng=8   as=5.46p  ad=4.56p  ps=15.64u pd=3.04u
* About 29 kohm keeps br a low-impedance node, so its pole stays above the
* loop's unity-gain frequency. The amplifier's offset drives a current through
* it, so it is rppd, whose value holds over the corners.
XRR   br    vtrip vss  rppd  w=0.5u l=56u

* trip level, a copy of the first gain stage
XNT   vtrip vtrip vss  vss  sg13_lv_nmos w=0.4u l=1u          as=0.136p ad=0.136p ps=1.48u  pd=1.48u
XPT   vtrip vss   vdd  vdd  sg13_lv_pmos w=0.3u l=0.7u        as=0.102p ad=0.102p ps=1.28u  pd=1.28u

* replica amplifier, symmetric, 1 uA
* Its output swings from 0.4 V (ff_hot) to 0.75 V (ss_cold), which a simple
* NMOS pair cannot reach. A falling br lowers vcg.
XMOT  ot    nb    vss  vss  sg13_lv_nmos w=0.8u l=2u          as=0.272p ad=0.272p ps=2.28u  pd=2.28u
XMOA  oa    br    ot   vss  sg13_lv_nmos w=4u   l=1u          as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XMOB  ob    vtrip ot   vss  sg13_lv_nmos w=4u   l=1u          as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XMOC  oa    oa    vdd  vdd  sg13_lv_pmos w=1u   l=2u          as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMOD  ob    ob    vdd  vdd  sg13_lv_pmos w=1u   l=2u          as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMOE  vcg   oa    vdd  vdd  sg13_lv_pmos w=1u   l=2u          as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMOF  og    ob    vdd  vdd  sg13_lv_pmos w=1u   l=2u          as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMOG  og    og    vss  vss  sg13_lv_nmos w=1u   l=2u          as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMOH  vcg   og    vss  vss  sg13_lv_nmos w=1u   l=2u          as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* start-up boost
* While the replica carries less than about 80 % of its 20 uA, the copy of
* XM1R loses to the 2 uA source, sx rises, sxb falls and XMSP charges vcg
* with several microamps. Without it br sits near vdd after power-up, where
* XMOA drops out of saturation and XMOB takes part of the tail, so only about
* 0.3 uA reached vcg at ss_hot. In operation sx stays about 0.1 V above vss
* and the inverter holds the gate of XMSP at vdd. Switches gated by sx itself
* leaked enough at ff_hot to move vcg by 3 mV. XMSC at 3/24 of XM1R against
* the 2 uA of XMSR sets the 80 % point, and XMSP is 2 um long to keep its
* current at ff_hot moderate.
XMSR  sx    vbp   vdd  vdd  sg13_lv_pmos w=6u   l=1.5u        as=2.04p  ad=2.04p  ps=12.68u pd=12.68u
XMSC  sx    inr   vss  vss  sg13_lv_nmos w=3u   l=2u          as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u
XMSIN sxb   sx    vss  vss  sg13_lv_nmos w=0.5u l=0.5u        as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XMSIP sxb   sx    vdd  vdd  sg13_lv_pmos w=0.5u l=0.5u        as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XMSP  vcg   sxb   vdd  vdd  sg13_lv_pmos w=1u   l=2u          as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* compensation, about 5 pF of gate on vcg
* The wiring on br puts its pole near the amplifier's own, so vcg is made the
* dominant pole of the loop. Half this area, with the earlier 17 um rhigh in
* place of XRR, still rang by 17 % at ss_cold on the extracted core.
XMCG  vss   vcg   vss  vss  sg13_lv_nmos w=160u l=4u   ng=8   as=37.4p  ad=30.4p  ps=90.24u pd=3.04u

* -----------------------------------------------------------------------------
* Cascode gates
* -----------------------------------------------------------------------------

* nmos cascode gate, 2 uA
* M1 at a tenth of its width gives v(in); the narrow top diode adds the M2C
* gate voltage plus the drain-source voltage left for M2
XMPVN vcn   vbp   vdd  vdd  sg13_lv_pmos w=6u   l=1.5u as=2.04p  ad=2.04p  ps=12.68u pd=12.68u
XMVN2 vcn   vcn   vnm  vss  sg13_lv_nmos w=0.5u l=1u   as=0.204p ad=0.204p ps=1.88u  pd=1.88u
XMVN1 vnm   vnm   vss  vss  sg13_lv_nmos w=2.4u l=2u   as=0.816p ad=0.816p ps=5.48u  pd=5.48u

* threshold mirror cascode gate, 2 uA
XMPVC vcas  vbp   vdd  vdd  sg13_lv_pmos w=6u   l=1.5u as=2.04p  ad=2.04p  ps=12.68u pd=12.68u
XMVC  vcas  vcas  vss  vss  sg13_lv_nmos w=0.3u  l=2u   as=0.102p ad=0.102p ps=1.28u  pd=1.28u

* -----------------------------------------------------------------------------
* Trim DAC reference, 2 uA
* -----------------------------------------------------------------------------

XMPN  pn    vbp   vdd  vdd  sg13_lv_pmos w=6u   l=1.5u as=2.04p  ad=2.04p  ps=12.68u pd=12.68u
XMPNC ibn   vbpc  pn   vdd  sg13_lv_pmos w=1.2u l=0.5u as=0.408p ad=0.408p ps=3.08u  pd=3.08u
.ends tekcmp_biasgen
