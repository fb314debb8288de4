* =============================================================================
* tekcmp_channel.sp    Comparator channel top level
* =============================================================================

.subckt tekcmp_channel in ith ical ibias clk rst_n cal round code0 code1 code2
+ code3 code4 code5 cmp dout vdd vss

* fsm input buffers
xbcal  cal_buf   cal   vdd vss sg13g2_buf_1
xbrnd  round_buf round vdd vss sg13g2_buf_1
xbc0   code0_buf code0 vdd vss sg13g2_buf_1
xbc1   code1_buf code1 vdd vss sg13g2_buf_1
xbc2   code2_buf code2 vdd vss sg13g2_buf_1
xbc3   code3_buf code3 vdd vss sg13g2_buf_1
xbc4   code4_buf code4 vdd vss sg13g2_buf_1
xbc5   code5_buf code5 vdd vss sg13g2_buf_1

* analog path
xcore  in b ith ibias ibn vdd vss tekcmp_core
xcalsw ical in cal_buf vdd vss tekcmp_calsw
xdac   in ibn round_buf code0_buf code1_buf code2_buf code3_buf code4_buf code5_buf vdd vss tekcmp_trimdac
xgain  b cmp cal_buf vdd vss tekcmp_gain

* sampling flip-flop
xff    dout clk cmp rst_n vdd vss sg13g2_dfrbpq_1

* wire loads
XCIN   in    vss cparasitic c=10f
XCCMP  cmp   vss cparasitic c=2f

.ends tekcmp_channel
