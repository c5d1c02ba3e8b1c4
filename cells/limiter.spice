* ==========================================================================
* limiter.spice  reference-gated shunt limiter with coarse clamp
* ==========================================================================

* --------------------------------------------------------------------------
* Shunt and its replica
* --------------------------------------------------------------------------

.subckt limiter_shunt vdd vss gate rep

* twelve 2/0.15 units, 8.0 uA each at a 0.68 V gate at the onset at tt
xshunt01 vdd    gate   vss    vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xshunt02 vdd    gate   vss    vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xshunt03 vdd    gate   vss    vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xshunt04 vdd    gate   vss    vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xshunt05 vdd    gate   vss    vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xshunt06 vdd    gate   vss    vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xshunt07 vdd    gate   vss    vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xshunt08 vdd    gate   vss    vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xshunt09 vdd    gate   vss    vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xshunt10 vdd    gate   vss    vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xshunt11 vdd    gate   vss    vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xshunt12 vdd    gate   vss    vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58

* One more unit on the same gate. Its drain sits about 1 V below the
* shunt's, so at the onset it carries 4.0 uA, half of a shunt unit, at tt.
xreplica rep    gate   vss    vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58

.ends limiter_shunt

* --------------------------------------------------------------------------
* Gate drive: OTA, lead network and coarse clamp
* --------------------------------------------------------------------------

.subckt limiter_drive vdd vss vref tap nbias ref_ok gate rep

* --------------------------------------------------------------------------
* Hand-over
* --------------------------------------------------------------------------

* ref_ok inverse, skewed high, with 32 fF to the rail, so that ref_ok
* following a fast rail edge part way does not close the lead switch before
* the reference is up
xinvp    okb    ref_ok vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xinvn    okb    ref_ok vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.12  as=0.12  pd=1.42  ps=1.42
xcokb    vdd    okb    sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* The lead switch closes at okb, and the holds let go shortly after, at okh.
* The clamp stays enabled, and the edge hold below takes the gate, until
* okbb rises some 0.3 us after okb. okh and okbb return at once when ref_ok
* falls.
xokhbp   okhb   okb    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=4    ad=0.12  as=0.12  pd=1.42  ps=1.42
xokhbn   okhb   okb    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
xcokhb   okhb   vss    sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xokhp    okh    okhb   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
xokhn    okh    okhb   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42

xinv2p   okbb   okb    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=4    ad=0.12  as=0.12  pd=1.42  ps=1.42
xinv2n   okbb   okb    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
xcokbb   okbb   vss    sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xokdp    okd    okbb   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
xokdn    okd    okbb   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42

* --------------------------------------------------------------------------
* Tail from the replica
* --------------------------------------------------------------------------

* The OTA's tail follows the shunt current, so the integral gain of the loop
* follows the shunt's own transconductance. The replica current reaches a
* bank of sixteen diode units, and the tail copies it through sixteen units
* in series, 1/256 in all: 16 nA at the onset at tt.
xrsw     pb     ref_ok rep    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xrdio01  pb     pb     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xrdio02  pb     pb     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xrdio03  pb     pb     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xrdio04  pb     pb     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xrdio05  pb     pb     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xrdio06  pb     pb     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xrdio07  pb     pb     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xrdio08  pb     pb     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xrdio09  pb     pb     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xrdio10  pb     pb     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xrdio11  pb     pb     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xrdio12  pb     pb     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xrdio13  pb     pb     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xrdio14  pb     pb     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xrdio15  pb     pb     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xrdio16  pb     pb     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xrtail01 tail   pb     rt1    vdd  sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xrtail02 rt1    pb     rt2    vdd  sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xrtail03 rt2    pb     rt3    vdd  sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xrtail04 rt3    pb     rt4    vdd  sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xrtail05 rt4    pb     rt5    vdd  sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xrtail06 rt5    pb     rt6    vdd  sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xrtail07 rt6    pb     rt7    vdd  sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xrtail08 rt7    pb     rt8    vdd  sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xrtail09 rt8    pb     rt9    vdd  sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xrtail10 rt9    pb     rt10   vdd  sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xrtail11 rt10   pb     rt11   vdd  sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xrtail12 rt11   pb     rt12   vdd  sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xrtail13 rt12   pb     rt13   vdd  sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xrtail14 rt13   pb     rt14   vdd  sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xrtail15 rt14   pb     rt15   vdd  sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xrtail16 rt15   pb     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58

* --------------------------------------------------------------------------
* Tail floor
* --------------------------------------------------------------------------

* I_unit over eight series units to one diode unit (1.4 nA at tt), and over
* eight series units again to the tail (0.21 nA), so that the OTA still acts
* with the shunt off
xfsw     pf     ref_ok fsw    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xfsink01 fsw    nbias  fs1    vss  sky130_fd_pr__nfet_01v8 w=1    l=4    ad=0.29  as=0.29  pd=2.58  ps=2.58
xfsink02 fs1    nbias  fs2    vss  sky130_fd_pr__nfet_01v8 w=1    l=4    ad=0.29  as=0.29  pd=2.58  ps=2.58
xfsink03 fs2    nbias  fs3    vss  sky130_fd_pr__nfet_01v8 w=1    l=4    ad=0.29  as=0.29  pd=2.58  ps=2.58
xfsink04 fs3    nbias  fs4    vss  sky130_fd_pr__nfet_01v8 w=1    l=4    ad=0.29  as=0.29  pd=2.58  ps=2.58
xfsink05 fs4    nbias  fs5    vss  sky130_fd_pr__nfet_01v8 w=1    l=4    ad=0.29  as=0.29  pd=2.58  ps=2.58
xfsink06 fs5    nbias  fs6    vss  sky130_fd_pr__nfet_01v8 w=1    l=4    ad=0.29  as=0.29  pd=2.58  ps=2.58
xfsink07 fs6    nbias  fs7    vss  sky130_fd_pr__nfet_01v8 w=1    l=4    ad=0.29  as=0.29  pd=2.58  ps=2.58
xfsink08 fs7    nbias  vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=4    ad=0.29  as=0.29  pd=2.58  ps=2.58
xfdio    pf     pf     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xftail01 tail   pf     ft1    vdd  sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xftail02 ft1    pf     ft2    vdd  sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xftail03 ft2    pf     ft3    vdd  sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xftail04 ft3    pf     ft4    vdd  sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xftail05 ft4    pf     ft5    vdd  sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xftail06 ft5    pf     ft6    vdd  sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xftail07 ft6    pf     ft7    vdd  sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xftail08 ft7    pf     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58

* both mirrors held off while ref_ok is low
xpoff    pb     ref_ok vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.12  as=0.12  pd=1.42  ps=1.42
xpofff   pf     ref_ok vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.12  as=0.12  pd=1.42  ps=1.42

* --------------------------------------------------------------------------
* OTA
* --------------------------------------------------------------------------

* Every device of the pair is a 1/1 unit. Each input is four units in
* series beside seven twins in parallel, so it carries about 1/26 of its
* side (0.32 of 8.1 nA at the onset at tt).
xin101   n3     tap    in1_1  vdd  sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xin102   in1_1  tap    in1_2  vdd  sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xin103   in1_2  tap    in1_3  vdd  sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xin104   in1_3  tap    tail   vdd  sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xtwin101 dmp    tap    tail   vdd  sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xtwin102 dmp    tap    tail   vdd  sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xtwin103 dmp    tap    tail   vdd  sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xtwin104 dmp    tap    tail   vdd  sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xtwin105 dmp    tap    tail   vdd  sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xtwin106 dmp    tap    tail   vdd  sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xtwin107 dmp    tap    tail   vdd  sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xin201   gate   vref   in2_1  vdd  sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xin202   in2_1  vref   in2_2  vdd  sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xin203   in2_2  vref   in2_3  vdd  sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xin204   in2_3  vref   tail   vdd  sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xtwin201 dref   vref   tail   vdd  sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xtwin202 dref   vref   tail   vdd  sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xtwin203 dref   vref   tail   vdd  sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xtwin204 dref   vref   tail   vdd  sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xtwin205 dref   vref   tail   vdd  sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xtwin206 dref   vref   tail   vdd  sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xtwin207 dref   vref   tail   vdd  sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58

* Below-limit detector: the tap-side twins' current against twice the
* vref-side twins' current. dmp sits at 21 mV at the onset and at 1.0 V on a
* held 1.2 V rail at tt, where the edge diodes then bleed the gate.
xdrd     dref   dref   vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xdrm1    dmp    dref   vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xdrm2    dmp    dref   vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58

* load mirror, long for gain at picoamperes
xload1   n3     n3     vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=4    ad=0.29  as=0.29  pd=2.58  ps=2.58
xload2   gate   n3     vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=4    ad=0.29  as=0.29  pd=2.58  ps=2.58

* --------------------------------------------------------------------------
* Lead network
* --------------------------------------------------------------------------

* 10 pF from the rail to the shunt gate gives the proportional path of the
* loop. Its rail plate is switched in once ref_ok is high, and the keeper
* holds it near the rail before that.
xlsw     top    okb    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xlkeep   top    vss    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.12  as=0.12  pd=1.42  ps=1.42
xclead   top    lead   sky130_fd_pr__cap_mim_m3_1 w=71 l=71
xrlead   lead   gate   vss    sky130_fd_pr__res_high_po w=0.35 l=1

* --------------------------------------------------------------------------
* Coarse clamp
* --------------------------------------------------------------------------

* gate hold while ref_ok is low, weak against the clamp pull-up
xhold    gate   okh    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.12  as=0.12  pd=1.42  ps=1.42

* Edge hold, from okh until okd: three more shunt units, diode connected,
* take the gate. The shunt then carries four times the current that reaches
* the gate through the lead capacitor, so the rail rises about five times
* more slowly, and when the hold lets go the gate sits where the shunt
* carries most of the source current instead of at 0 V. The switches sit
* below the diodes, near ground, because above them they had too little gate
* drive to pass the diode current.
xedge1   gate   gate   edge   vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xedge2   gate   gate   edge   vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xedge3   gate   gate   edge   vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xwin1    edge   okhb   wmid   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xwin2    wmid   okd    vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

* Below the limit the edge diodes also bleed the gate, through one I_unit,
* so that a gate that the hand-over left high on a held rail relaxes to the
* shunt's edge of conduction. One I_unit moves the gate by about 1 mV/us,
* slow against vref's settling after ref_ok, which moves the limit.
xaw1     edge   dmp    awmid  vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xaw2     awmid  ref_ok awlim  vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xawl     awlim  nbias  vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=4    ad=0.29  as=0.29  pd=2.58  ps=2.58

* stronger hold, sinks the keeper current, opened by the trip stage
xhstr1   gate   okh    hmid   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xhstr2   hmid   trip   vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58

* Level detector, powered until okbb rises, so that the clamp still acts
* through the edge hold after ref_ok. Its level comes from a threshold
* difference, and an edge path acts on steep edges.
xdetect  vdd    vss    okd    fire   clamp_detect

* Trip stage, ratioed so that the pull-up follows fire in proportion. A
* CMOS inverter here made the clamp bang-bang and let the rail relax.
xtrip    trip  fire   vss   vss  sky130_fd_pr__nfet_01v8 w=32   l=0.15 ad=9.28  as=9.28  pd=64.58 ps=64.58
xtload   trip  vss    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=4    ad=0.12  as=0.12  pd=1.42  ps=1.42

* Gate pull-up, three in series. The top device is off from okbb on and
* long, so that at ff and 70 C the stack leaks little into the gate.
xpen     pen    okbb   vdd    vdd  sky130_fd_pr__pfet_01v8 w=48   l=0.5  ad=13.92 as=13.92 pd=96.58 ps=96.58
xpsw     pmid   trip   pen    vdd  sky130_fd_pr__pfet_01v8 w=8    l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58
xpull    gate   trip   pmid   vdd  sky130_fd_pr__pfet_01v8 w=8    l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58

* --------------------------------------------------------------------------
* Estimated wire loads
* --------------------------------------------------------------------------

* top includes the MIM bottom plate, about 0.04 fF/um2
cwire_gate  gate  vss  10f
cwire_top   top   vss  200f
cwire_tail  tail  vss  5f
cwire_n3    n3    vss  2f
cwire_rep   rep   vss  5f
cwire_pb    pb    vss  5f
cwire_pf    pf    vss  2f
cwire_okb   okb   vss  3f
cwire_okhb  okhb  vss  2f
cwire_okh   okh   vss  2f
cwire_okbb  okbb  vss  3f
cwire_okd   okd   vss  2f
cwire_wmid  wmid  vss  1f
cwire_edge  edge  vss  2f
cwire_dmp   dmp   vss  2f
cwire_dref  dref  vss  2f
cwire_awmid awmid vss  1f
cwire_awlim awlim vss  1f
cwire_fire  fire  vss  3f
cwire_trip  trip  vss  3f
cwire_pen   pen   vss  5f
cwire_lead  lead  vss  2f
cwire_hmid  hmid  vss  2f

.ends limiter_drive

* --------------------------------------------------------------------------
* Limiter
* --------------------------------------------------------------------------

.subckt limiter vdd vss vref tap nbias ref_ok
xdrive   vdd vss vref tap nbias ref_ok gate rep   limiter_drive
xshunt   vdd vss gate rep                         limiter_shunt
.ends limiter
