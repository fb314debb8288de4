* =============================================================================
* tekcmp_cgc.sp    Common-gate comparator stage
* =============================================================================

.subckt tekcmp_cgc in b vcg vcn vbp vbpc vdd vss

* input diode
* L of 2 um keeps the threshold low; 24 um2 for matching against its replica
XM1   in   in    vss  vss  sg13_lv_nmos w=12u l=2u   ng=4 as=1.53p ad=1.14p ps=11.04u pd=8.28u

* common gate
* wide for weak inversion, so vcg stays low and k stays near 0.75
XM2   d2   vcg   in   vss  sg13_lv_nmos w=40u l=1u   ng=8 as=7.25p ad=6.8p  ps=37.8u  pd=34u

* nmos cascode
* wide to fit the 1.08 V stack; eight fingers share four drain stripes on b
XM2C  b    vcn   d2   vss  sg13_lv_nmos w=16u l=0.4u ng=8 as=3.28p ad=3.04p ps=22.56u pd=19.04u

* pmos load and cascode
XM3C  b    vbpc  p3   vdd  sg13_lv_pmos w=12u l=0.5u ng=4 as=2.04p ad=1.14p ps=14.04u pd=8.28u
* 36 um2 for matching; W/L of 16 keeps its saturation voltage near 0.17 V
XM3   p3   vbp   vdd  vdd  sg13_lv_pmos w=24u l=1.5u ng=4 as=3.06p ad=2.28p ps=19.04u pd=13.14u

* wire loads
XCB   b    vss   cparasitic c=1f
XCD2  d2   vss   cparasitic c=2f

.ends tekcmp_cgc
