* ==========================================================================
* limiter.spice  reference-gated shunt limiter with coarse clamp
* ==========================================================================

.subckt limiter vdd vss vref tap nbias ref_ok

* --------------------------------------------------------------------------
* ref_ok inverse
* --------------------------------------------------------------------------

* Skewed high, with 32 fF to the rail, so that ref_ok following a fast rail
* edge part way does not close the lead switch before the reference is up.
xinvp    okb   ref_ok vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xinvn    okb   ref_ok vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.12  as=0.12  pd=1.42  ps=1.42
xcokb    vdd   okb    sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* The clamp's enables follow okb, not ref_ok, so that the clamp lets go of
* the gate at the same moment as the hold and the lead switch change over.
xinv2p   okbb  okb    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
xinv2n   okbb  okb    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42

* --------------------------------------------------------------------------
* Tail bias
* --------------------------------------------------------------------------

* unit sink, one I_unit
xbias    nb1   nbias  vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=4    ad=0.29  as=0.29  pd=2.58  ps=2.58

* gate of the bias branch, open while ref_ok is low
xbsw     pb    ref_ok nb1   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58

* PMOS mirror 1:1, long for output resistance
xpdio    pb    pb     vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=4    ad=0.29  as=0.29  pd=2.58  ps=2.58
xtail    tail  pb     vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=4    ad=0.29  as=0.29  pd=2.58  ps=2.58

* mirror held off while ref_ok is low
xpoff    pb    ref_ok vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.12  as=0.12  pd=1.42  ps=1.42

* --------------------------------------------------------------------------
* OTA
* --------------------------------------------------------------------------

* Each input device has a wide twin, in two halves, on the same gate and
* source that takes all but about 1 % of its side's current away from the
* load. This sets the OTA's transconductance to about 1 nS at a full I_unit
* tail, so that the zero of the 10 pF lead sits below the loop crossover
* with 1 uF on the rail.
xin1     n3    tap    tail  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.12  as=0.12  pd=1.42  ps=1.42
xdump1a  dmp   tap    tail  vdd  sky130_fd_pr__pfet_01v8 w=10   l=0.5  ad=2.9   as=2.9   pd=20.58 ps=20.58
xdump1b  dtap  tap    tail  vdd  sky130_fd_pr__pfet_01v8 w=10   l=0.5  ad=2.9   as=2.9   pd=20.58 ps=20.58
xin2     gate  vref   tail  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.12  as=0.12  pd=1.42  ps=1.42
xdump2a  dref  vref   tail  vdd  sky130_fd_pr__pfet_01v8 w=10   l=0.5  ad=2.9   as=2.9   pd=20.58 ps=20.58
xdump2b  high  vref   tail  vdd  sky130_fd_pr__pfet_01v8 w=10   l=0.5  ad=2.9   as=2.9   pd=20.58 ps=20.58

* load mirror, long for gain at 50 pA
xload1   n3    n3     vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=4    ad=0.29  as=0.29  pd=2.58  ps=2.58
xload2   gate  n3     vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=4    ad=0.29  as=0.29  pd=2.58  ps=2.58

* --------------------------------------------------------------------------
* Anti-windup
* --------------------------------------------------------------------------

* The tap-side twin half is compared with twice the vref-side half. Once
* the rail is about 80 mV below the limit, dmp rises and the shunt gate is
* pulled down, so the lead capacitor cannot lift it while the rail climbs.
* The switch is short to keep dmp light, so that it lets go soon after the
* rail passes the threshold. The 2.9 MOhm in series keeps the pull-down to
* about 0.2 uA, so the rail walks up at about 20 mV/us after the hand-over.
* A 0.42/10 um device on dmp gave 0.1 V/us and a dmp five times slower, and
* the rail ran 0.2 V past the limit before the pull-down let go.
xdrd     dref  dref   vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xdrm1    dmp   dref   vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xdrm2    dmp   dref   vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xawu     awmid dmp    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.12  as=0.12  pd=1.42  ps=1.42
xrawu    gate  awmid  vss   sky130_fd_pr__res_xhigh_po w=0.35 l=500

* --------------------------------------------------------------------------
* Over-limit pull-up
* --------------------------------------------------------------------------

* The vref-side twin half is compared with 1.5 times the tap-side half, so
* high rises once the rail is about 3 % above the limit. The threshold
* follows vref and the tap like the loop itself. The pull-up then lifts the
* gate against the lead capacitor when the rail climbs after the hand-over,
* which the OTA's 50 pA cannot do.
xdtd1    dtap  dtap   vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xdtd2    dtap  dtap   vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xdtm1    high  dtap   vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xdtm2    high  dtap   vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xdtm3    high  dtap   vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58

* high held low while ref_ok is low, when it has no current of its own
xhoff    high  okb    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.12  as=0.12  pd=1.42  ps=1.42

* NMOS follower from the rail, off until high is a threshold above the
* shunt gate. It cannot lift the gate past high less that threshold. The
* follower is short to keep high light, and the long PMOS above it holds its
* current to some hundreds of nanoamperes. An inverter and a PMOS pull-up in
* its place left the operating point of lim_loop unsolved at ss.
xhlim    hpmid okb    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=4    ad=0.12  as=0.12  pd=1.42  ps=1.42
xhpull   hpmid high   gate  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5  ad=0.12  as=0.12  pd=1.42  ps=1.42

* --------------------------------------------------------------------------
* Shunt
* --------------------------------------------------------------------------

* 1 mA at a gate near 1 V at ss, leakage 40 pA at tt
xshunt   vdd   gate   vss   vss  sky130_fd_pr__nfet_01v8 w=24   l=0.15 ad=6.96  as=6.96  pd=48.58 ps=48.58

* --------------------------------------------------------------------------
* Lead network
* --------------------------------------------------------------------------

* 10 pF from the rail to the shunt gate gives the proportional path of the
* loop. Its rail plate is switched in only once ref_ok is high. Before that
* the keeper charges the plate to the rail against the gate hold, so that the
* capacitor holds the rail-to-gate voltage of the clamp when the switch
* closes. The keeper conducts little below about 0.9 V of rail, so the rail
* rises as before, and some tens of microamperes once the clamp holds it. At
* l=0.15 it lifted the gate on a 1.5 V ramp before the trip stage had the
* supply to turn the strong hold on.
xlsw     top   okb    vdd   vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xlkeep   top   vss    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.12  as=0.12  pd=1.42  ps=1.42
xclead   top   lead   sky130_fd_pr__cap_mim_m3_1 w=71 l=71
xrlead   lead  gate   vss   sky130_fd_pr__res_high_po w=0.35 l=5

* --------------------------------------------------------------------------
* Coarse clamp
* --------------------------------------------------------------------------

* gate hold while ref_ok is low, weak against the clamp pull-up
xhold    gate  okb    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.12  as=0.12  pd=1.42  ps=1.42

* stronger hold, sinks the keeper current, opened by the trip stage
xhstr1   gate  okb    hmid  vss  sky130_fd_pr__nfet_01v8 w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xhstr2   hmid  trip   vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58

* Level detector, powered while okb is high (ref_ok low). Its level comes
* from a threshold difference, and an edge path acts on steep edges. okbb
* cannot serve as its enable, because it follows ref_ok.
xdetect  vdd   vss    okb   fire clamp_detect

* Trip stage, ratioed so that the pull-up follows fire in proportion. A
* CMOS inverter here made the clamp bang-bang and let the rail relax.
xtrip    trip  fire   vss   vss  sky130_fd_pr__nfet_01v8 w=32   l=0.15 ad=9.28  as=9.28  pd=64.58 ps=64.58
xtload   trip  vss    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=4    ad=0.12  as=0.12  pd=1.42  ps=1.42

* Gate pull-up, three in series. The top device is off while ref_ok is high
* and long, so that at ff and 70 C the stack leaks less than the OTA's
* 50 pA output. The two fast devices keep the trip node light.
xpen     pen   okbb   vdd   vdd  sky130_fd_pr__pfet_01v8 w=48   l=0.5  ad=13.92 as=13.92 pd=96.58 ps=96.58
xpsw     pmid  trip   pen   vdd  sky130_fd_pr__pfet_01v8 w=8    l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58
xpull    gate  trip   pmid  vdd  sky130_fd_pr__pfet_01v8 w=8    l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58

* --------------------------------------------------------------------------
* Estimated wire loads
* --------------------------------------------------------------------------

* top includes the MIM bottom plate, about 0.04 fF/um2
cwire_gate  gate  vss  10f
cwire_top   top   vss  200f
cwire_tail  tail  vss  3f
cwire_n3    n3    vss  2f
cwire_dmp   dmp   vss  2f
cwire_okb   okb   vss  3f
cwire_okbb  okbb  vss  3f
cwire_fire  fire  vss  3f
cwire_trip  trip  vss  3f
cwire_pb    pb    vss  2f
cwire_pen   pen   vss  5f
cwire_lead  lead  vss  2f
cwire_hmid  hmid  vss  2f
cwire_dtap  dtap  vss  2f
cwire_high  high  vss  3f
cwire_awmid awmid vss  1f
cwire_hpmid hpmid vss  1f

.ends limiter
