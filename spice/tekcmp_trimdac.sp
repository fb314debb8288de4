* =============================================================================
* tekcmp_trimdac.sp    6-bit bipolar trim DAC for the comparator input
* =============================================================================

* -----------------------------------------------------------------------------
* Unit current source, 125 nA
* -----------------------------------------------------------------------------
* Every LSB weight is a separate instance of this cell, so the kit draws
* mismatch once per unit. Never merge units into m= or one wide device.
.subckt tekcmp_trimdac_unit out vbp vbpc vdd
XMS     src     vbp     vdd     vdd  sg13_lv_pmos w=2u    l=8u          as=0.68p ad=0.68p ps=4.68u pd=4.68u                      $ 16 um2 gate keeps the unit sigma near 0.9 percent
XMC     out     vbpc    src     vdd  sg13_lv_pmos w=1u    l=1u          as=0.34p ad=0.34p ps=2.68u pd=2.68u                      $ cascode, holds the source drain about 0.22 V below vdd
.ends

* -----------------------------------------------------------------------------
* Trim DAC
* -----------------------------------------------------------------------------
.subckt tekcmp_trimdac in ibn round code0 code1 code2 code3 code4 code5 vdd vss

* code and round inverters for the dump switches
XMIN0   codeb0  code0   vss     vss  sg13_lv_nmos w=0.5u  l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u                      $ minimum inverter, loads only one switch gate
XMIP0   codeb0  code0   vdd     vdd  sg13_lv_pmos w=1u    l=0.13u       as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIN1   codeb1  code1   vss     vss  sg13_lv_nmos w=0.5u  l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIP1   codeb1  code1   vdd     vdd  sg13_lv_pmos w=1u    l=0.13u       as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIN2   codeb2  code2   vss     vss  sg13_lv_nmos w=0.5u  l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIP2   codeb2  code2   vdd     vdd  sg13_lv_pmos w=1u    l=0.13u       as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIN3   codeb3  code3   vss     vss  sg13_lv_nmos w=0.5u  l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIP3   codeb3  code3   vdd     vdd  sg13_lv_pmos w=1u    l=0.13u       as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIN4   codeb4  code4   vss     vss  sg13_lv_nmos w=0.5u  l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIP4   codeb4  code4   vdd     vdd  sg13_lv_pmos w=1u    l=0.13u       as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIN5   codeb5  code5   vss     vss  sg13_lv_nmos w=0.5u  l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIP5   codeb5  code5   vdd     vdd  sg13_lv_pmos w=1u    l=0.13u       as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMINR   roundb  round   vss     vss  sg13_lv_nmos w=0.5u  l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u                      $ drives the half-LSB dump switch
XMIPR   roundb  round   vdd     vdd  sg13_lv_pmos w=1u    l=0.13u       as=0.34p ad=0.34p ps=2.68u pd=2.68u

* steering switches
* NMOS switches with L=0.3 um have a lower threshold than minimum length, so
* bit 5 still passes 4 uA at ss_cold with in at 0.44 V. The gate area is kept
* small because gate tunnelling into in lowers the output resistance at ff_hot.
XMSI0   in      code0   steer0  vss  sg13_lv_nmos w=0.3u  l=0.3u        as=0.102p ad=0.102p ps=1.28u pd=1.28u                    $ bits 0 to 3 carry at most 1 uA
XMSD0   dump    codeb0  steer0  vss  sg13_lv_nmos w=0.3u  l=0.3u        as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSI1   in      code1   steer1  vss  sg13_lv_nmos w=0.3u  l=0.3u        as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSD1   dump    codeb1  steer1  vss  sg13_lv_nmos w=0.3u  l=0.3u        as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSI2   in      code2   steer2  vss  sg13_lv_nmos w=0.3u  l=0.3u        as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSD2   dump    codeb2  steer2  vss  sg13_lv_nmos w=0.3u  l=0.3u        as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSI3   in      code3   steer3  vss  sg13_lv_nmos w=0.3u  l=0.3u        as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSD3   dump    codeb3  steer3  vss  sg13_lv_nmos w=0.3u  l=0.3u        as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSI4   in      code4   steer4  vss  sg13_lv_nmos w=0.6u  l=0.3u        as=0.204p ad=0.204p ps=1.88u pd=1.88u                    $ width follows the 2 uA bit current
XMSD4   dump    codeb4  steer4  vss  sg13_lv_nmos w=0.6u  l=0.3u        as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMSI5   in      code5   steer5  vss  sg13_lv_nmos w=1.2u  l=0.3u        as=0.408p ad=0.408p ps=3.08u pd=3.08u                    $ width follows the 4 uA bit current
XMSD5   dump    codeb5  steer5  vss  sg13_lv_nmos w=1.2u  l=0.3u        as=0.408p ad=0.408p ps=3.08u pd=3.08u

* bit 0, 1 unit
XU0_0   steer0  vbp     vbpc    vdd  tekcmp_trimdac_unit

* bit 1, 2 units
XU1_0   steer1  vbp     vbpc    vdd  tekcmp_trimdac_unit
XU1_1   steer1  vbp     vbpc    vdd  tekcmp_trimdac_unit

* bit 2, 4 units
XU2_0   steer2  vbp     vbpc    vdd  tekcmp_trimdac_unit
XU2_1   steer2  vbp     vbpc    vdd  tekcmp_trimdac_unit
XU2_2   steer2  vbp     vbpc    vdd  tekcmp_trimdac_unit
XU2_3   steer2  vbp     vbpc    vdd  tekcmp_trimdac_unit

* bit 3, 8 units
XU3_0   steer3  vbp     vbpc    vdd  tekcmp_trimdac_unit
XU3_1   steer3  vbp     vbpc    vdd  tekcmp_trimdac_unit
XU3_2   steer3  vbp     vbpc    vdd  tekcmp_trimdac_unit
XU3_3   steer3  vbp     vbpc    vdd  tekcmp_trimdac_unit
XU3_4   steer3  vbp     vbpc    vdd  tekcmp_trimdac_unit
XU3_5   steer3  vbp     vbpc    vdd  tekcmp_trimdac_unit
XU3_6   steer3  vbp     vbpc    vdd  tekcmp_trimdac_unit
XU3_7   steer3  vbp     vbpc    vdd  tekcmp_trimdac_unit

* bit 4, 16 units
XU4_0   steer4  vbp     vbpc    vdd  tekcmp_trimdac_unit
XU4_1   steer4  vbp     vbpc    vdd  tekcmp_trimdac_unit
XU4_2   steer4  vbp     vbpc    vdd  tekcmp_trimdac_unit
XU4_3   steer4  vbp     vbpc    vdd  tekcmp_trimdac_unit
XU4_4   steer4  vbp     vbpc    vdd  tekcmp_trimdac_unit
XU4_5   steer4  vbp     vbpc    vdd  tekcmp_trimdac_unit
XU4_6   steer4  vbp     vbpc    vdd  tekcmp_trimdac_unit
XU4_7   steer4  vbp     vbpc    vdd  tekcmp_trimdac_unit
XU4_8   steer4  vbp     vbpc    vdd  tekcmp_trimdac_unit
XU4_9   steer4  vbp     vbpc    vdd  tekcmp_trimdac_unit
XU4_10  steer4  vbp     vbpc    vdd  tekcmp_trimdac_unit
XU4_11  steer4  vbp     vbpc    vdd  tekcmp_trimdac_unit
XU4_12  steer4  vbp     vbpc    vdd  tekcmp_trimdac_unit
XU4_13  steer4  vbp     vbpc    vdd  tekcmp_trimdac_unit
XU4_14  steer4  vbp     vbpc    vdd  tekcmp_trimdac_unit
XU4_15  steer4  vbp     vbpc    vdd  tekcmp_trimdac_unit

* bit 5, 32 units
XU5_0   steer5  vbp     vbpc    vdd  tekcmp_trimdac_unit
XU5_1   steer5  vbp     vbpc    vdd  tekcmp_trimdac_unit
XU5_2   steer5  vbp     vbpc    vdd  tekcmp_trimdac_unit
XU5_3   steer5  vbp     vbpc    vdd  tekcmp_trimdac_unit
XU5_4   steer5  vbp     vbpc    vdd  tekcmp_trimdac_unit
XU5_5   steer5  vbp     vbpc    vdd  tekcmp_trimdac_unit
XU5_6   steer5  vbp     vbpc    vdd  tekcmp_trimdac_unit
XU5_7   steer5  vbp     vbpc    vdd  tekcmp_trimdac_unit
XU5_8   steer5  vbp     vbpc    vdd  tekcmp_trimdac_unit
XU5_9   steer5  vbp     vbpc    vdd  tekcmp_trimdac_unit
XU5_10  steer5  vbp     vbpc    vdd  tekcmp_trimdac_unit
XU5_11  steer5  vbp     vbpc    vdd  tekcmp_trimdac_unit
XU5_12  steer5  vbp     vbpc    vdd  tekcmp_trimdac_unit
XU5_13  steer5  vbp     vbpc    vdd  tekcmp_trimdac_unit
XU5_14  steer5  vbp     vbpc    vdd  tekcmp_trimdac_unit
XU5_15  steer5  vbp     vbpc    vdd  tekcmp_trimdac_unit
XU5_16  steer5  vbp     vbpc    vdd  tekcmp_trimdac_unit
XU5_17  steer5  vbp     vbpc    vdd  tekcmp_trimdac_unit
XU5_18  steer5  vbp     vbpc    vdd  tekcmp_trimdac_unit
XU5_19  steer5  vbp     vbpc    vdd  tekcmp_trimdac_unit
XU5_20  steer5  vbp     vbpc    vdd  tekcmp_trimdac_unit
XU5_21  steer5  vbp     vbpc    vdd  tekcmp_trimdac_unit
XU5_22  steer5  vbp     vbpc    vdd  tekcmp_trimdac_unit
XU5_23  steer5  vbp     vbpc    vdd  tekcmp_trimdac_unit
XU5_24  steer5  vbp     vbpc    vdd  tekcmp_trimdac_unit
XU5_25  steer5  vbp     vbpc    vdd  tekcmp_trimdac_unit
XU5_26  steer5  vbp     vbpc    vdd  tekcmp_trimdac_unit
XU5_27  steer5  vbp     vbpc    vdd  tekcmp_trimdac_unit
XU5_28  steer5  vbp     vbpc    vdd  tekcmp_trimdac_unit
XU5_29  steer5  vbp     vbpc    vdd  tekcmp_trimdac_unit
XU5_30  steer5  vbp     vbpc    vdd  tekcmp_trimdac_unit
XU5_31  steer5  vbp     vbpc    vdd  tekcmp_trimdac_unit

* dump node
* The keep-alive source holds the dump diode high enough at code 63 that the
* half-LSB sink stays saturated while it is steered here. It needs no
* matching, so it is one short device rather than a row of units on vbp.
XMKS    keep    vbp     vdd     vdd  sg13_lv_pmos w=4u    l=1u          as=1.36p ad=1.36p ps=8.68u pd=8.68u                      $ about 1.6 uA; 13 units would add 220 um2 of gate to vbp
XMKC    dump    vbpc    keep    vdd  sg13_lv_pmos w=4u    l=1u          as=1.36p ad=1.36p ps=8.68u pd=8.68u                      $ cascode, keeps the feed off the dump level
XMDMP   dump    dump    vss     vss  sg13_lv_nmos w=2u    l=1u          as=0.68p ad=0.68p ps=4.68u pd=4.68u                      $ must stay low enough that bit 5 still dumps at ss_cold

* NMOS reference, 2 uA from ibn
* Every NMOS current is built from half-LSB fingers (1u/4u bottom, 2 um wide
* cascode), so the ratios are finger counts.
XMNRC   ibn     ibn     vbn     vss  sg13_lv_nmos w=64u   l=2u    ng=32 as=12.76p ad=12.16p ps=80.76u pd=76.16u                  $ cascode diode, 32 fingers, sets the cascode gates
XMNRB   vbn     vbn     vss     vss  sg13_lv_nmos w=32u   l=4u    ng=32 as=6.38p ad=6.08p ps=46.76u pd=44.16u                    $ weak inversion, low vbn leaves headroom for the sinks

* fixed sink, 23 LSB
* The offset-binary zero of 31.5 LSB is reduced by 8.5 LSB (1.0625 uA), which
* centre the trim range on the column shunt's current (v(in) of 0.23 to
* 0.36 V on 200 kohm) together with the core's own offset over the corners.
* The net current into in at code c is then (c - 23) LSB with round low, and
* half an LSB less with round high.
* XMNFA regulates the cascode gate and holds xfix at vbn, because it runs at
* the finger density of XMNRB. A plain cascode gave only 5 to 20 Mohm.
XMNFC   in      vreg    xfix    vss  sg13_lv_nmos w=92u   l=1u    ng=46 as=17.9p  ad=17.5p  ps=29.7u  pd=17.5u                   $ 46 cascode fingers; L of 1 um keeps the gate charge on vreg small
XMNFB   xfix    vbn     vss     vss  sg13_lv_nmos w=46u   l=4u    ng=46 as=8.7p  ad=8.4p  ps=27.4u  pd=17.5u                     $ 46 half-LSB fingers
XMNFA   vreg    xfix    vss     vss  sg13_lv_nmos w=4u    l=4u    ng=4  as=1.06p ad=0.76p ps=8.12u pd=5.52u                      $ regulator, 4 fingers for the 250 nA load, the reference density
* Two units keep the loop's unity-gain frequency well below the pole at xfix.
* Six units on twelve fingers rang. The DAC's start-up is set by vbp, not by
* vreg.
XUA0    vreg    vbp     vbpc    vdd  tekcmp_trimdac_unit                                                                  $ 250 nA regulator load
XUA1    vreg    vbp     vbpc    vdd  tekcmp_trimdac_unit

* round sink, 0.5 LSB
* The sink is steered, not opened, so its cascode stays on when round falls.
XMNHS   in      round   hsw     vss  sg13_lv_nmos w=0.3u  l=0.3u        as=0.102p ad=0.102p ps=1.28u pd=1.28u                    $ same switch as bits 0 to 3
XMNHD   dump    roundb  hsw     vss  sg13_lv_nmos w=0.3u  l=0.3u        as=0.102p ad=0.102p ps=1.28u pd=1.28u                    $ twin of XMNHS on the dump side
XMNHC   hsw     ibn     xhalf   vss  sg13_lv_nmos w=2u    l=2u          as=0.68p ad=0.68p ps=4.68u pd=4.68u                      $ one cascode finger
XMNHB   xhalf   vbn     vss     vss  sg13_lv_nmos w=1u    l=4u          as=0.34p ad=0.34p ps=2.68u pd=2.68u                      $ one half-LSB finger

* PMOS source bias
* Sixteen units form the PMOS diode, so vbp copies the unit operating point.
* After power-up the start-up pull-down below brings vbp most of the way, and
* the 2 uA through the diode sets the last part of the DAC's settling.
* XMNPB copies XMNRB only with its drain at vbn. An ibn-gated cascode left
* xpb high, because XMNRC runs at a far lower drain voltage than its copy,
* and the LSB came out heavy at ff_hot. XMNPA regulates xpb as XMNFA does
* xfix, so the LSB and the fixed sink carry the same small copy error.
XMNPC   vbp     vregp   xpb     vss  sg13_lv_nmos w=64u   l=1u    ng=32 as=12.76p ad=12.16p ps=80.76u pd=76.16u                  $ 2 uA into the PMOS diode, 32 fingers as in XMNFC
XMNPB   xpb     vbn     vss     vss  sg13_lv_nmos w=32u   l=4u    ng=32 as=6.38p ad=6.08p ps=46.76u pd=44.16u                    $ 32 half-LSB fingers
XMNPA   vregp   xpb     vss     vss  sg13_lv_nmos w=4u    l=4u    ng=4  as=1.06p ad=0.76p ps=8.12u pd=5.52u                      $ regulator, 4 fingers for the 250 nA load, the reference density
* The load hangs on vbpc, which ibn sets directly. A load on vbp would leave
* the loop with no current at power-up.
XMPPL   vregp   vbpc    vdd     vdd  sg13_lv_pmos w=0.5u  l=8u          as=0.17p ad=0.17p ps=1.68u pd=1.68u                      $ copy of XMPCD, 250 nA
XUR0    vbp     vbp     vbpc    vdd  tekcmp_trimdac_unit
XUR1    vbp     vbp     vbpc    vdd  tekcmp_trimdac_unit
XUR2    vbp     vbp     vbpc    vdd  tekcmp_trimdac_unit
XUR3    vbp     vbp     vbpc    vdd  tekcmp_trimdac_unit
XUR4    vbp     vbp     vbpc    vdd  tekcmp_trimdac_unit
XUR5    vbp     vbp     vbpc    vdd  tekcmp_trimdac_unit
XUR6    vbp     vbp     vbpc    vdd  tekcmp_trimdac_unit
XUR7    vbp     vbp     vbpc    vdd  tekcmp_trimdac_unit
XUR8    vbp     vbp     vbpc    vdd  tekcmp_trimdac_unit
XUR9    vbp     vbp     vbpc    vdd  tekcmp_trimdac_unit
XUR10   vbp     vbp     vbpc    vdd  tekcmp_trimdac_unit
XUR11   vbp     vbp     vbpc    vdd  tekcmp_trimdac_unit
XUR12   vbp     vbp     vbpc    vdd  tekcmp_trimdac_unit
XUR13   vbp     vbp     vbpc    vdd  tekcmp_trimdac_unit
XUR14   vbp     vbp     vbpc    vdd  tekcmp_trimdac_unit
XUR15   vbp     vbp     vbpc    vdd  tekcmp_trimdac_unit

* start-up pull-down
* After power-up the 2 uA of XMNPC alone took 1.5 us to discharge the unit
* gates to vbp at ss_hot. While the detector source carries less than its
* sink, dx stays low, up is high and XMDN pulls vbp down. Once the detector
* reaches half of its settled current, dx rises and XMDN is off. A PMOS
* pull-down gated by dx directly stalled one threshold above its gate, which at
* ss_hot is above the level of vbp. A vbp pulled below its level is
* restored quickly by the sixteen diode units.
XMDS    dx      vbp     vdd     vdd  sg13_lv_pmos w=2u    l=2u          as=0.68p ad=0.68p ps=4.68u pd=4.68u                      $ detector, about 500 nA once vbp has settled
XMDK    dx      vbn     vss     vss  sg13_lv_nmos w=4u    l=4u    ng=4  as=1.06p ad=0.76p ps=8.12u pd=5.52u                      $ four half-LSB fingers, 250 nA
XMDIN   up      dx      vss     vss  sg13_lv_nmos w=0.5u  l=0.5u        as=0.17p ad=0.17p ps=1.68u pd=1.68u                      $ small inverter, drives only XMDN
XMDIP   up      dx      vdd     vdd  sg13_lv_pmos w=0.5u  l=0.5u        as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMDN    vbp     up      vss     vss  sg13_lv_nmos w=0.5u  l=4u          as=0.17p ad=0.17p ps=1.68u pd=1.68u                      $ pull-down; 4 um long, so it leaks little into vbp at ff_hot

* PMOS cascode bias
XMNQC   vbpc    ibn     xpc     vss  sg13_lv_nmos w=8u    l=2u    ng=4  as=2.12p ad=1.52p ps=14.12u pd=9.52u                     $ 250 nA, 4 fingers
XMNQB   xpc     vbn     vss     vss  sg13_lv_nmos w=4u    l=4u    ng=4  as=1.06p ad=0.76p ps=8.12u pd=5.52u
XMPCD   vbpc    vbpc    vdd     vdd  sg13_lv_pmos w=0.5u  l=8u          as=0.17p ad=0.17p ps=1.68u pd=1.68u                      $ long diode, gives the unit source 0.21 to 0.25 V

* wire loads
XCvbp     vbp     vss     cparasitic c=20f                                                                                       $ runs past 81 units
XCvbpc    vbpc    vss     cparasitic c=20f                                                                                       $ runs past 81 units
XCvbn     vbn     vss     cparasitic c=10f
XCibn     ibn     vss     cparasitic c=10f
XCvreg    vreg    vss     cparasitic c=5f
XCvregp   vregp   vss     cparasitic c=5f
XCdump    dump    vss     cparasitic c=10f
XCcode0   code0   vss     cparasitic c=5f
XCcode1   code1   vss     cparasitic c=5f
XCcode2   code2   vss     cparasitic c=5f
XCcode3   code3   vss     cparasitic c=5f
XCcode4   code4   vss     cparasitic c=5f
XCcode5   code5   vss     cparasitic c=5f
XCcodeb0  codeb0  vss     cparasitic c=5f
XCcodeb1  codeb1  vss     cparasitic c=5f
XCcodeb2  codeb2  vss     cparasitic c=5f
XCcodeb3  codeb3  vss     cparasitic c=5f
XCcodeb4  codeb4  vss     cparasitic c=5f
XCcodeb5  codeb5  vss     cparasitic c=5f
XCround   round   vss     cparasitic c=5f
XCroundb  roundb  vss     cparasitic c=5f
XCdx      dx      vss     cparasitic c=2f
XCup      up      vss     cparasitic c=2f
.ends
