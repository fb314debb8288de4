* =============================================================================
* tekcmp_cgc.sp    Common-gate comparator stage
* =============================================================================

.subckt tekcmp_cgc in b vcg vcn vbp vbpc vdd vss

* input diode
* W/L of 12 at 20 uA lowers v(in) to leave the stack its headroom at ss_cold
XM1   in   in    vss  vss  sg13_lv_nmos w=24u l=2u   ng=8  as=5.46p ad=4.56p ps=15.64u pd=3.04u

* common gate
* wide for weak inversion, so vcg stays low and k stays near 0.75
XM2   d2   vcg   in   vss  sg13_lv_nmos w=40u l=1u   ng=8  as=9.1p  ad=7.6p  ps=23.64u pd=3.04u

* nmos cascode
* L of 2 um for its lower threshold, so vcn stays 0.2 V below vdd at ss_cold
XM2C  b    vcn   d2   vss  sg13_lv_nmos w=48u l=2u   ng=8  as=10.9p ad=9.12p ps=27.6u  pd=3.04u

* pmos load and cascode
XM3C  b    vbpc  p3   vdd  sg13_lv_pmos w=12u l=0.5u ng=4  as=3.18p ad=2.28p ps=14.12u pd=1.52u
* ten 6 um fingers, the unit of every vbp copy; W/L of 40 keeps VDSsat near 0.13 V
XM3   p3   vbp   vdd  vdd  sg13_lv_pmos w=60u l=1.5u ng=10 as=13.2p ad=11.4p ps=24.4u  pd=3.8u
.ends tekcmp_cgc
