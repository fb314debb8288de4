* =============================================================================
* tekcmp_channel.sp    Comparator channel top level
* =============================================================================

.subckt tekcmp_channel in ith ical ibias clk rst_n cal round code0 code1 code2
+ code3 code4 code5 cmp dout vdd vss

* fsm input buffers
xbcal  cal_b   cal   vdd vss sg13g2_buf_1
xbrnd  round_b round vdd vss sg13g2_buf_1
xbc0   code0_b code0 vdd vss sg13g2_buf_1
xbc1   code1_b code1 vdd vss sg13g2_buf_1
xbc2   code2_b code2 vdd vss sg13g2_buf_1
xbc3   code3_b code3 vdd vss sg13g2_buf_1
xbc4   code4_b code4 vdd vss sg13g2_buf_1
xbc5   code5_b code5 vdd vss sg13g2_buf_1

* analog path
xcore  in b ith ibias ibn vdd vss tekcmp_core
xcalsw ical in cal_b vdd vss tekcmp_calsw
xdac   in ibn round_b code0_b code1_b code2_b code3_b code4_b code5_b vdd vss tekcmp_trimdac
xgain  b cmp vdd vss tekcmp_gain

* sampling flip-flop
xff    dout clk cmp rst_n vdd vss sg13g2_dfrbpq_1

* wire loads
XCIN   in    vss cparasitic c=10f
XCCMP  cmp   vss cparasitic c=2f

.ends tekcmp_channel
