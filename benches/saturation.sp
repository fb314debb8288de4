saturation: drain-source margins of the matched devices at the trip
* =============================================================================
* saturation.sp    Saturation margins of the core's matched devices
* =============================================================================

* The core's three blocks are included here under a core of this deck's own,
* so that their devices can be probed by name after the drawn core is listed
* in their place. The margins are DC quantities, which a capacitance-only
* extraction does not change, so the figure stands for the drawn core.
.include ../spice/tekcmp_cgc.sp
.include ../spice/tekcmp_refmirror.sp
.include ../spice/tekcmp_biasgen.sp
.include common/isource.sp

.subckt tekcmp_core_probe in b ith ibias ibn vdd vss
xbias ibias vbp vbpc vcg vcn vcas ibn vdd vss tekcmp_biasgen
xref  ith   in  vcas vss                     tekcmp_refmirror
xcgc  in    b   vcg  vcn vbp vbpc vdd vss    tekcmp_cgc
.ends tekcmp_core_probe

* -----------------------------------------------------------------------------
* Core with its loads
* -----------------------------------------------------------------------------

vdd     vdd     0  {vdd}
vhalf   half    0  {vdd/2}
iith    ith_set   0 10u
iibias  ibias_set 0 10u
xithr   ith_ref   ith_set   vdd  tb_refsink
xibiasr ibias_ref ibias_set vdd  tb_refsink
xith    ith   ith_ref   vdd tb_isource
xibias  ibias ibias_ref vdd tb_isource

* code 32 with the half-LSB sink on, calibration current dumped
vcal    cal    0 0
vround  round  0 {vdd}
vcode   code5  0 {vdd}
vzero   zero   0 0
xcore   in b ith ibias ibn vdd 0 tekcmp_core_probe
xdac    in ibn round zero zero zero zero zero code5 vdd 0 tekcmp_trimdac
xcalsw  ical in cal vdd 0 tekcmp_calsw
iical   ical_set 0 10u
xicalr  ical_ref  ical_set  vdd  tb_refsink
xical   ical ical_ref vdd tb_isource
xgain   b cmp cal vdd 0 tekcmp_gain

* column
icol    col_set 0 0
xcolr   col_ref col_set vdd tb_refsink
xcol    col_src col_ref vdd tb_isource
vcol    col_src in 0
rsh     in 0 200k

.control
dc icol 4u 20u 0.02u
meas dc trip when v(cmp)=v(half)
alter icol dc = $&trip
op

* margin of VDS over VDSsat, matched current devices
let m_m2   = @n.xcore.xcgc.xm2.nsg13_lv_nmos[vds]   - @n.xcore.xcgc.xm2.nsg13_lv_nmos[vdss]
let m_m2r  = @n.xcore.xbias.xm2r.nsg13_lv_nmos[vds] - @n.xcore.xbias.xm2r.nsg13_lv_nmos[vdss]
let m_m3   = abs(@n.xcore.xcgc.xm3.nsg13_lv_pmos[vds])   - abs(@n.xcore.xcgc.xm3.nsg13_lv_pmos[vdss])
let m_m3r  = abs(@n.xcore.xbias.xm3r.nsg13_lv_pmos[vds]) - abs(@n.xcore.xbias.xm3r.nsg13_lv_pmos[vdss])
let m_mpr  = abs(@n.xcore.xbias.xmpr.nsg13_lv_pmos[vds]) - abs(@n.xcore.xbias.xmpr.nsg13_lv_pmos[vdss])
let m_mr1  = @n.xcore.xref.xmr1.nsg13_lv_nmos[vds]  - @n.xcore.xref.xmr1.nsg13_lv_nmos[vdss]
let m_mr2  = @n.xcore.xref.xmr2.nsg13_lv_nmos[vds]  - @n.xcore.xref.xmr2.nsg13_lv_nmos[vdss]

* cascodes, reported
let m_m2c  = @n.xcore.xcgc.xm2c.nsg13_lv_nmos[vds]   - @n.xcore.xcgc.xm2c.nsg13_lv_nmos[vdss]
let m_m2cr = @n.xcore.xbias.xm2cr.nsg13_lv_nmos[vds] - @n.xcore.xbias.xm2cr.nsg13_lv_nmos[vdss]
let m_m3c  = abs(@n.xcore.xcgc.xm3c.nsg13_lv_pmos[vds])   - abs(@n.xcore.xcgc.xm3c.nsg13_lv_pmos[vdss])
let m_m3cr = abs(@n.xcore.xbias.xm3cr.nsg13_lv_pmos[vds]) - abs(@n.xcore.xbias.xm3cr.nsg13_lv_pmos[vdss])
let m_mr1c = @n.xcore.xref.xmr1c.nsg13_lv_nmos[vds] - @n.xcore.xref.xmr1c.nsg13_lv_nmos[vdss]
let m_mr2c = @n.xcore.xref.xmr2c.nsg13_lv_nmos[vds] - @n.xcore.xref.xmr2c.nsg13_lv_nmos[vdss]
print m_m2 m_m2r m_m3 m_m3r m_mpr m_mr1 m_mr2 m_m2c m_m2cr m_m3c m_m3cr m_mr1c m_mr2c

let sat_margin_v = m_m2
foreach name m_m2r m_m3 m_m3r m_mpr m_mr1 m_mr2
  if $name lt sat_margin_v
    let sat_margin_v = $name
  end
end
let cascode_margin_v = m_m2c
foreach name m_m2cr m_m3c m_m3cr m_mr1c m_mr2c
  if $name lt cascode_margin_v
    let cascode_margin_v = $name
  end
end
print sat_margin_v cascode_margin_v

* device capacitance on b at the trip: drain, junction and gate-drain overlap
* of both cascodes and the gates of the first gain stage's two units; the drawn core's
* wiring on b comes on top of this
let cb_m2c = @n.xcore.xcgc.xm2c.nsg13_lv_nmos[cdd] + @n.xcore.xcgc.xm2c.nsg13_lv_nmos[cjd] + @n.xcore.xcgc.xm2c.nsg13_lv_nmos[cgdol]
let cb_m3c = @n.xcore.xcgc.xm3c.nsg13_lv_pmos[cdd] + @n.xcore.xcgc.xm3c.nsg13_lv_pmos[cjd] + @n.xcore.xcgc.xm3c.nsg13_lv_pmos[cgdol]
let cb_gate = @n.xgain.xn1.nsg13_lv_nmos[cgg] + @n.xgain.xn1b.nsg13_lv_nmos[cgg]
let cb_devices_ff = (cb_m2c + cb_m3c + cb_gate) * 1e15
print cb_devices_ff
.endc
.end
