* =============================================================================
* tekcmp_biasgen.sp    Bias generator with common-gate replica
* =============================================================================

.subckt tekcmp_biasgen ibias vbp vbpc vcg vcn vcas ibn vdd vss

* master nmos diode
* 10 uA unit, W/L of 2 keeps the ibias port near 0.4 V
XMNB  ibias ibias vss  vss  sg13_lv_nmos w=4u   l=2u   as=1.36p ad=1.36p ps=8.68u  pd=8.68u
XMNP  vbp   ibias vss  vss  sg13_lv_nmos w=4u   l=2u   as=1.36p ad=1.36p ps=8.68u  pd=8.68u
* quarter unit for the pmos cascode diode
XMNPC vbpc  ibias vss  vss  sg13_lv_nmos w=1u   l=2u   as=0.34p ad=0.34p ps=2.68u  pd=2.68u

* pmos reference, 10 uA
* a third of M3 at the same L, cascoded like M3 so vbp copies its drain voltage
XMPR  pr    vbp   vdd  vdd  sg13_lv_pmos w=8u   l=1.5u ng=2 as=1.36p ad=0.76p ps=7.36u  pd=4.38u
XMPRC vbp   vbpc  pr   vdd  sg13_lv_pmos w=4u   l=0.5u ng=2 as=1.36p ad=0.76p ps=7.36u  pd=4.38u
* weak diode at 2.5 uA puts vbpc about 0.2 V below the M3 gate
XMPC  vbpc  vbpc  vdd  vdd  sg13_lv_pmos w=0.6u l=2.5u as=0.2p  ad=0.2p  ps=1.88u  pd=1.88u

* replica of the comparator stage, 30 uA
* every device equals its twin in tekcmp_cgc; M2CR drain closes the loop on vcg
XM3R  p3r   vbp   vdd  vdd  sg13_lv_pmos w=24u  l=1.5u ng=4 as=3.06p ad=2.28p ps=19.04u pd=13.14u
XM3CR vcg   vbpc  p3r  vdd  sg13_lv_pmos w=12u  l=0.5u ng=4 as=2.04p ad=1.14p ps=14.04u pd=8.28u
XM2CR vcg   vcn   d2r  vss  sg13_lv_nmos w=16u  l=0.4u ng=8 as=3.28p ad=3.04p ps=22.56u pd=19.04u
XM2R  d2r   vcg   inr  vss  sg13_lv_nmos w=40u  l=1u   ng=8 as=7.25p ad=6.8p  ps=37.8u  pd=34u
XM1R  inr   inr   vss  vss  sg13_lv_nmos w=12u  l=2u   ng=4 as=1.53p ad=1.14p ps=11.04u pd=8.28u

* nmos cascode gate, 2.5 uA
* M1 at a twelfth of its width gives v(in); the weak top diode adds the M2C gate
* voltage plus about 0.1 V, which is the drain-source voltage left for M2
XMPVN vcn   vbp   vdd  vdd  sg13_lv_pmos w=2u   l=1.5u as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XMVN2 vcn   vcn   vnm  vss  sg13_lv_nmos w=0.4u l=1.2u as=0.14p ad=0.14p ps=1.48u  pd=1.48u
XMVN1 vnm   vnm   vss  vss  sg13_lv_nmos w=1u   l=2u   as=0.34p ad=0.34p ps=2.68u  pd=2.68u

* threshold mirror cascode gate, 2.5 uA
* long weak diode leaves about 0.17 V across the mirror devices
XMPVC vcas  vbp   vdd  vdd  sg13_lv_pmos w=2u   l=1.5u as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XMVC  vcas  vcas  vss  vss  sg13_lv_nmos w=0.5u l=2u   as=0.17p ad=0.17p ps=1.68u  pd=1.68u

* trim dac reference, 2 uA
XMPN  pn    vbp   vdd  vdd  sg13_lv_pmos w=1.6u l=1.5u as=0.54p ad=0.54p ps=3.88u  pd=3.88u
XMPNC ibn   vbpc  pn   vdd  sg13_lv_pmos w=1u   l=0.5u as=0.34p ad=0.34p ps=2.68u  pd=2.68u

* wire loads
XCBP  vbp   vss   cparasitic c=5f
XCBPC vbpc  vss   cparasitic c=5f
XCCG  vcg   vss   cparasitic c=5f
XCCN  vcn   vss   cparasitic c=5f
XCCA  vcas  vss   cparasitic c=3f
XCBN  ibn   vss   cparasitic c=3f

.ends tekcmp_biasgen
