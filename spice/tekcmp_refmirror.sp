* =============================================================================
* tekcmp_refmirror.sp    Threshold mirror, wide-swing cascode
* =============================================================================

.subckt tekcmp_refmirror ith out vcas vss

* reference side
* cascode drain tied to both gates, so the mirror pair sees equal drain voltages
XMR1C ith  vcas  r1   vss  sg13_lv_nmos w=10u l=0.5u ng=4 as=2.05p ad=1.9p ps=14.1u  pd=11.9u
* W/L of 4 at 10 uA keeps the overdrive near 0.1 V; 25 um2 for matching
XMR1  r1   ith   vss  vss  sg13_lv_nmos w=10u l=2.5u ng=2 as=3.4p  ad=1.9p ps=16.68u pd=10.38u

* output side
XMR2C out  vcas  r2   vss  sg13_lv_nmos w=10u l=0.5u ng=4 as=2.05p ad=1.9p ps=14.1u  pd=11.9u
XMR2  r2   ith   vss  vss  sg13_lv_nmos w=10u l=2.5u ng=2 as=3.4p  ad=1.9p ps=16.68u pd=10.38u
.ends tekcmp_refmirror
