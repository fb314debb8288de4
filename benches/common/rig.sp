* =============================================================================
* rig.sp    Channel with its supply, bench currents and clock
* =============================================================================

.include ../../spice/tekcmp_channel.sp
.include ../../spice/tekcmp_core.sp
.include isource.sp

* supplies
* The channel has its own source, so its power excludes the bench. Both ramp
* from vdd_start, which a power-up bench sets to 0. The DC value is vdd_start
* too, because ngspice takes the operating point from it, and a power-up
* bench must start from an unpowered channel.
vdd     vdd     0  dc {vdd_start}  pwl(0 {vdd_start} {t_ramp} {vdd})
vddb    vddb    0  dc {vdd_start}  pwl(0 {vdd_start} {t_ramp} {vdd})
vhalf   half    0  {vdd/2}
.param  vdd_start = {vdd}  t_ramp = 100n

* bench currents, through ammeters
iith    ith_set   0 10u
iical   ical_set  0 10u
iibias  ibias_set 0 10u
xithr   ith_ref   ith_set   vddb tb_refsink
xicalr  ical_ref  ical_set  vddb tb_refsink
xibiasr ibias_ref ibias_set vddb tb_refsink
xith    ith_src   ith_ref   vddb tb_isource
xical   ical_src  ical_ref  vddb tb_isource
xibias  ibias_src ibias_ref vddb tb_isource
vith    ith_src   ith   0
vical   ical_src  ical  0
vibias  ibias_src ibias 0

* clock, 20 MHz, from a kit buffer behind 1 kohm
vclk    clk_src 0 pulse(0 {vdd} {clk_delay} 0.2n 0.2n 24.8n 50n)
rclk    clk_src clk_drv 1k
xbclk   clk clk_drv vddb 0 sg13g2_buf_1
.param  clk_delay = 40n

* channel
xdut    in ith ical ibias clk rst_n fsm_cal fsm_round fsm_code0 fsm_code1
+       fsm_code2 fsm_code3 fsm_code4 fsm_code5 cmp dout vdd 0 tekcmp_channel

* loads on the outputs
XCLCMP  cmp  0 cparasitic c=5f
XCLDO   dout 0 cparasitic c=5f
