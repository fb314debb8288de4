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

XN1  stage1 b    vss vss sg13_lv_nmos w=0.4u  l=1u   as=0.136p ad=0.136p ps=1.48u pd=1.48u $ 0.4 um2 keeps its trip within about 6 mV of the replica
XP1  stage1 vss  vdd vdd sg13_lv_pmos w=0.3u  l=0.7u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ about 9 uA at tt, puts the trip near 0.7 V

* -----------------------------------------------------------------------------
* Input load
* -----------------------------------------------------------------------------

* b is tied through about 20 kohm to a replica of stage 1 biased at its own
* trip. A 1 uA step then moves b by only a few tens of mV, so neither cascode
* of the comparator stage leaves saturation and the step is resolved at the
* RC of b rather than by slewing out of triode. The replica's mismatch to
* stage 1 appears as offset divided by the resistance, which calibration
* removes.
XN1R vref   vref vss vss sg13_lv_nmos w=0.4u  l=1u   as=0.136p ad=0.136p ps=1.48u pd=1.48u $ equal to XN1
XP1R vref   vss  vdd vdd sg13_lv_pmos w=0.3u  l=0.7u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ equal to XP1
XRL  b      vref vss rhigh w=0.5u l=7u  $ 15 squares, about 20 kohm at tt; with the drawn core's 55 fF on b, 50 kohm gave 12.6 ns at ss_cold

* -----------------------------------------------------------------------------
* Calibration bandwidth
* -----------------------------------------------------------------------------

* While cal is high, 0.5 pF hangs on b through a transmission gate, which
* slows b about tenfold. A calibration decision then sees about a third of the
* input noise, and still settles in the 145 ns that each bit allows. At the
* full bandwidth, noise flipped the bit-1 decision of 3 in 20 samples at
* ss_cold and left 230 to 270 nA.
XNCI calb   cal  vss vss sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ cal complement
XPCI calb   cal  vdd vdd sg13_lv_pmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNCS b      cal  bcal vss sg13_lv_nmos w=1u   l=0.5u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ 0.5 um long, so its leakage off does not hang the capacitor on b at ff_hot
XPCS b      calb bcal vdd sg13_lv_pmos w=1u   l=0.5u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ passes b near 0.7 V where the NMOS half is weak at ss_cold
XCCAL bcal  vss  cap_cmim w=18u l=18u
* While cal is low the capacitor is held at vss, so it never floats. Holding
* it at vref instead loaded the far end of the load resistor and cost 1.8 ns
* at ff_hot. When calibration starts, b recovers from the charge sharing
* through the load resistor within about 50 ns, before the first decision.
XNCH bcal   calb vss  vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* -----------------------------------------------------------------------------
* Stage 2
* -----------------------------------------------------------------------------

XN2 stage2 stage1 vss vss sg13_lv_nmos w=0.4u  l=1u   as=0.136p ad=0.136p ps=1.48u pd=1.48u $ equal to XN1, so the chain trips where stage 1 sits at its replica level
XP2 stage2 vss    vdd vdd sg13_lv_pmos w=0.3u  l=0.7u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ equal to XP1

* -----------------------------------------------------------------------------
* Stages 3 and 4, output
* -----------------------------------------------------------------------------

XN3 stage3 stage2 vss vss sg13_lv_nmos w=0.4u  l=1u   as=0.136p ad=0.136p ps=1.48u pd=1.48u $ a third copy of stage 1, so the CMOS trip of stage 4 is divided by three stage gains
XP3 stage3 vss    vdd vdd sg13_lv_pmos w=0.3u  l=0.7u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ equal to XP1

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

.ends tekcmp_gain
