* =============================================================================
* tekcmp_calsw.sp    Calibration current steering switch
* =============================================================================

.subckt tekcmp_calsw ical in cal vdd vss

* cal complement
XMIN  calb  cal   vss  vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIP  calb  cal   vdd  vdd  sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* gate to in
* At ss_cold the PMOS half is off near 0.4 V and a minimum NMOS dropped
* 0.25 V, so the NMOS is 0.3 um long, where its threshold is lower.
XMSN  ical  cal   in   vss  sg13_lv_nmos w=2u   l=0.3u  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSP  ical  calb  in   vdd  sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* gate to dump
XMDN  ical  calb  dump vss  sg13_lv_nmos w=2u   l=0.3u  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDP  ical  cal   dump vdd  sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* dump diode
* M1 at half its width holds ical near v(in) at 10 uA in both states
XMD   dump  dump  vss  vss  sg13_lv_nmos w=12u  l=2u   ng=4 as=3.18p ad=2.28p ps=14.12u pd=1.52u

* wire loads
XCI   ical  vss   cparasitic c=3f
XCC   cal   vss   cparasitic c=2f

.ends tekcmp_calsw
