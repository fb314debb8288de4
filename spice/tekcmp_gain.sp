* =============================================================================
* tekcmp_gain.sp    Gain chain squaring node b into cmp
* =============================================================================

.subckt tekcmp_gain b cmp cal vdd vss

* -----------------------------------------------------------------------------
* Stage 1, input
* -----------------------------------------------------------------------------

* Stages 1 to 3 are ratioed against a long PMOS with its gate on vss, so the
* trip follows the NMOS threshold as the low end of b does. A skewed CMOS
* inverter could not trip above about 0.58 V at ss_cold.
* The loads never turn off, so each ratioed stage draws its load current
* whenever its input is high, and all of them while b sits at the trip.
* Every ratioed device is one unit (0.4u/1u NMOS, 0.3u/0.7u PMOS) repeated,
* so each stage and each replica trips at the same level.

* Stage 1 is six units, because its trip mismatch to the replica was the
* largest part of the untrimmed offset. Larger units at the same W/L would
* slow every ratioed stage that must copy them, while more units also
* drive stage 2 harder.
XN1  stage1 b    vss vss sg13_lv_nmos w=0.4u  l=1u   as=0.136p ad=0.136p ps=1.48u pd=1.48u $ a third of the trip variance of a two-unit stage
XN1B stage1 b    vss vss sg13_lv_nmos w=0.4u  l=1u   as=0.136p ad=0.136p ps=1.48u pd=1.48u
XN1C stage1 b    vss vss sg13_lv_nmos w=0.4u  l=1u   as=0.136p ad=0.136p ps=1.48u pd=1.48u
XN1D stage1 b    vss vss sg13_lv_nmos w=0.4u  l=1u   as=0.136p ad=0.136p ps=1.48u pd=1.48u
XN1E stage1 b    vss vss sg13_lv_nmos w=0.4u  l=1u   as=0.136p ad=0.136p ps=1.48u pd=1.48u
XN1F stage1 b    vss vss sg13_lv_nmos w=0.4u  l=1u   as=0.136p ad=0.136p ps=1.48u pd=1.48u
XP1  stage1 vss  vdd vdd sg13_lv_pmos w=0.3u  l=0.7u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ about 9 uA a unit at tt, puts the trip near 0.7 V
XP1B stage1 vss  vdd vdd sg13_lv_pmos w=0.3u  l=0.7u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP1C stage1 vss  vdd vdd sg13_lv_pmos w=0.3u  l=0.7u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP1D stage1 vss  vdd vdd sg13_lv_pmos w=0.3u  l=0.7u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP1E stage1 vss  vdd vdd sg13_lv_pmos w=0.3u  l=0.7u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP1F stage1 vss  vdd vdd sg13_lv_pmos w=0.3u  l=0.7u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* -----------------------------------------------------------------------------
* Input load
* -----------------------------------------------------------------------------

* b is tied through about 12 kohm to a replica of stage 1 biased at its own
* trip. A 1 uA step then moves b by only about 12 mV, so neither cascode
* of the comparator stage leaves saturation and the step is resolved at the
* RC of b rather than by slewing out of triode. The replica's mismatch to
* stage 1 appears as offset divided by the resistance, which calibration
* removes.
* The replica is four units, so its diode adds about 6 kohm rather than
* 24 kohm at ss_hot, where b then sees 18 kohm in place of 47 kohm.
XN1RA vref   vref vss vss sg13_lv_nmos w=0.4u  l=1u   as=0.136p ad=0.136p ps=1.48u pd=1.48u
XN1RB vref   vref vss vss sg13_lv_nmos w=0.4u  l=1u   as=0.136p ad=0.136p ps=1.48u pd=1.48u
XN1RC vref   vref vss vss sg13_lv_nmos w=0.4u  l=1u   as=0.136p ad=0.136p ps=1.48u pd=1.48u
XN1RD vref   vref vss vss sg13_lv_nmos w=0.4u  l=1u   as=0.136p ad=0.136p ps=1.48u pd=1.48u
XP1RA vref   vss  vdd vdd sg13_lv_pmos w=0.3u  l=0.7u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP1RB vref   vss  vdd vdd sg13_lv_pmos w=0.3u  l=0.7u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP1RC vref   vss  vdd vdd sg13_lv_pmos w=0.3u  l=0.7u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP1RD vref   vss  vdd vdd sg13_lv_pmos w=0.3u  l=0.7u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XRL  b      vref vss rhigh w=0.5u l=3.5u $ 7 squares, about 12 kohm at tt; 3 um gave more offset from the trip mismatch and 0.2 ns less at ss_hot

* -----------------------------------------------------------------------------
* Calibration bandwidth
* -----------------------------------------------------------------------------

* While cal is high, 1.4 pF hangs on b through a transmission gate, which
* slows b about tenfold. A calibration decision then sees about a third of the
* input noise, and still settles in the 145 ns that each bit allows. At the
* full bandwidth, noise flipped the bit-1 decision of 3 in 20 samples at
* ss_cold and left 230 to 270 nA.
XNCI calb   cal  vss vss sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ cal complement
XPCI calb   cal  vdd vdd sg13_lv_pmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNCS b      cal  bcal vss sg13_lv_nmos w=4u   l=0.5u  as=1.36p  ad=1.36p  ps=8.68u pd=8.68u $ wide, so its resistance stays well below that of b and the capacitor still filters the noise
XPCS b      calb bcal vdd sg13_lv_pmos w=4u   l=0.5u  as=1.36p  ad=1.36p  ps=8.68u pd=8.68u $ passes b near 0.7 V where the NMOS half is weak at ss_cold
XCCAL bcal  vss  cap_cmim w=30u l=30u $ scaled with the resistance on b, so b settles within the bit time at the slow corners

* precharge
* While cal is low the capacitor is held at vpre, a one-unit diode at the
* replica level, so it never floats and b sees little charge sharing when
* calibration starts. Held at vss, it took b down to 0.49 V at ss_hot, and
* the MSB decision was taken while b still recovered. Holding it at vref
* instead loaded the far end of the load resistor and cost 1.8 ns at ff_hot.
XNCH bcal   calb vpre vss sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPCH bcal   cal  vpre vdd sg13_lv_pmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XN1P vpre   vpre vss  vss sg13_lv_nmos w=0.4u  l=1u   as=0.136p ad=0.136p ps=1.48u pd=1.48u
XP1P vpre   vss  vdd  vdd sg13_lv_pmos w=0.3u  l=0.7u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* -----------------------------------------------------------------------------
* Stage 2
* -----------------------------------------------------------------------------

XN2A stage2 stage1 vss vss sg13_lv_nmos w=0.4u  l=1u   as=0.136p ad=0.136p ps=1.48u pd=1.48u $ two units, as stage 1
XN2B stage2 stage1 vss vss sg13_lv_nmos w=0.4u  l=1u   as=0.136p ad=0.136p ps=1.48u pd=1.48u
XP2A stage2 vss    vdd vdd sg13_lv_pmos w=0.3u  l=0.7u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP2B stage2 vss    vdd vdd sg13_lv_pmos w=0.3u  l=0.7u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* -----------------------------------------------------------------------------
* Stages 3 and 4, output
* -----------------------------------------------------------------------------

XN3 stage3 stage2 vss vss sg13_lv_nmos w=0.4u  l=1u   as=0.136p ad=0.136p ps=1.48u pd=1.48u $ a third ratioed stage, so the CMOS trip of stage 4 is divided by three stage gains
XP3 stage3 vss    vdd vdd sg13_lv_pmos w=0.3u  l=0.7u as=0.102p ad=0.102p ps=1.28u pd=1.28u

XN4 cmp stage3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives 5 fF and the flip-flop D pin
XP4 cmp stage3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ twice the NMOS for matched cmp edges

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------

XCb      b       vss  cparasitic c=5f  $ runs from the core's edge
XCvref   vref    vss  cparasitic c=2f
XCstage1 stage1  vss  cparasitic c=2f
XCstage2 stage2  vss  cparasitic c=2f
XCstage3 stage3  vss  cparasitic c=2f
XCbcal   bcal    vss  cparasitic c=2f
XCcalb   calb    vss  cparasitic c=2f
XCvpre   vpre    vss  cparasitic c=2f

.ends tekcmp_gain
