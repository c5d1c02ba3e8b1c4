* clamp_step: coarse clamp on an RF step from standby, on-chip smoothing alone
* ==========================================================================
* clamp_step.sp  coarse clamp on a rectifier current step
* ==========================================================================

.include ../cells/ref_beta.spice
.include ../cells/limiter.spice
.include ../cells/clamp_detect.spice

* --------------------------------------------------------------------------
* Divider stand-in, t_lim at 10/34 of the rail, 31 MOhm of res_xhigh_po
* --------------------------------------------------------------------------

.subckt tapstring top tap bot
xupper1  top    upper1  bot  sky130_fd_pr__res_xhigh_po w=0.35 l=1000
xupper2  upper1 upper2  bot  sky130_fd_pr__res_xhigh_po w=0.35 l=1000
xupper3  upper2 tap     bot  sky130_fd_pr__res_xhigh_po w=0.35 l=1000
xlower   tap    bot     bot  sky130_fd_pr__res_xhigh_po w=0.35 l=1250
cwire_tap tap   bot     5f
.ends tapstring

* --------------------------------------------------------------------------
* Step copy: rectifier Norton step, 5 ns edge, into 5 pF || 1 MOhm
* --------------------------------------------------------------------------

.subckt stepcopy rail ok params: istep=0.1m
inorton  0     rail   pwl(0 0 10n 0 15n {istep})
rnorton  rail  0      10k
cload    rail  0      5p
rload    rail  0      1meg
xref     rail  0      vref nbias ok   ref_beta
xdut     rail  0      vref tap nbias ok limiter
xdiv     rail  tap    0    tapstring
.ends stepcopy

xstep1   rail1  ok1   stepcopy istep=0.1m
xstep2   rail2  ok2   stepcopy istep=0.3m
xstep3   rail3  ok3   stepcopy istep=1m

* --------------------------------------------------------------------------
* Gating copy: rail ramp to 1.5 V in 1 us with ref_ok held low
* --------------------------------------------------------------------------

vramp    supply 0      pwl(0 0 100n 0 1.1u 1.5)
rsource  supply railr  1k
cloadr   railr  0      5p
xrefr    railr  0      vrefr nbiasr okr   ref_beta
cwire_ok okr    0      3f
rheld    okheld 0      1k
xdutr    railr  0      vrefr tapr nbiasr okheld limiter
xdivr    railr  tapr   0     tapstring

* Shunt current, read from a bench replica of the shunt whose gate and
* drain copy the cell's nodes. The cell's own rail current also carries the
* lead and slew capacitor currents, which are no shunt current.
bgate    repg   0      v=v(xdutr.gate)
bdrain   repd   0      v=v(railr)
vrep     repd   repd2  0
xrep     repd2  repg   0 0 sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58

* --------------------------------------------------------------------------
* Level copy: rail ramp past the level, 2.2 V in 5 us, ref_ok held low
* --------------------------------------------------------------------------

* The rail at which the clamp takes hold on a slow edge must sit between the
* gating ramp's 1.5 V and the 1.9 V limit, where the fast edges do not reach.
vramph   supplyh 0     pwl(0 0 100n 0 5.1u 2.2)
rsourceh supplyh railh 1k
cloadh   railh  0      5p
xrefh    railh  0      vrefh nbiash okh   ref_beta
cwire_okh okh   0      3f
rheldh   okheldh 0     1k
xduth    railh  0      vrefh taph nbiash okheldh limiter
xdivh    railh  taph   0     tapstring
bgateh   repgh  0      v=v(xduth.gate)
bdrainh  repdh  0      v=v(railh)
vreph    repdh  repdh2 0
xreph    repdh2 repgh  0 0 sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58

* --------------------------------------------------------------------------
* Detector alone on a held rail, for its current below the level
* --------------------------------------------------------------------------

* The tag charges its store from a few microamperes at 0.7 to 1 V with
* ref_ok low, so the detector's own draw there is printed.
vdet     raild  0      0
xdet     raild  0      raild tripd clamp_detect

.ic v(rail1)=0 v(rail2)=0 v(rail3)=0 v(railr)=0 v(railh)=0

.control
save v(rail1) v(rail2) v(rail3) v(ok3) v(xstep1.xdut.gate) v(xstep2.xdut.gate) v(xstep3.xdut.gate) v(railr) i(vrep) v(railh) i(vreph) v(raild) i(vdet)

* ------------------------------------------------------------------------
* Detector current against the rail, en high
* ------------------------------------------------------------------------
dc vdet 0.6 1.4 0.01
let idet = -i(vdet)
meas dc idet07 find idet at=0.7
meas dc idet10 find idet at=1.0
meas dc idet13 find idet at=1.3
let idet_0v7_na = 1e9*idet07
let idet_1v0_na = 1e9*idet10
let idet_1v3_na = 1e9*idet13
print idet_0v7_na idet_1v0_na idet_1v3_na

tran 0.5n 6u 0 0.5n uic

* ------------------------------------------------------------------------
* Peak and final rail, shunt stress, worst of the three steps
* ------------------------------------------------------------------------
let peak1 = vecmax(v(rail1))
let peak2 = vecmax(v(rail2))
let peak3 = vecmax(v(rail3))
let vrail_peak_v = peak1
if peak2 > vrail_peak_v
  let vrail_peak_v = peak2
end
if peak3 > vrail_peak_v
  let vrail_peak_v = peak3
end

meas tran final1 avg v(rail1) from=5.5u to=6u
meas tran final2 avg v(rail2) from=5.5u to=6u
meas tran final3 avg v(rail3) from=5.5u to=6u
let vrail_final_v = final1
if final2 > vrail_final_v
  let vrail_final_v = final2
end
if final3 > vrail_final_v
  let vrail_final_v = final3
end

let gate1 = vecmax(v(xstep1.xdut.gate))
let gate2 = vecmax(v(xstep2.xdut.gate))
let gate3 = vecmax(v(xstep3.xdut.gate))
let shunt_vgs_max_v = gate1
if gate2 > shunt_vgs_max_v
  let shunt_vgs_max_v = gate2
end
if gate3 > shunt_vgs_max_v
  let shunt_vgs_max_v = gate3
end
let shunt_vds_max_v = vrail_peak_v

* ref_ok of the 1 mA copy, above half the rail and with the rail above 1 V;
* a run where it never rises reports 1e6
let ok_high = (v(ok3) gt 0.5*v(rail3))*(v(rail3) gt 1)
let t_ref_ok_us = 1e6*vecmin(time + (1 - ok_high)*1)

* ------------------------------------------------------------------------
* Gating: peak shunt current while ref_ok is held low
* ------------------------------------------------------------------------
let ishunt_pre_ok_ua = 1e6*vecmax(abs(i(vrep)))
let vramp_peak_v = vecmax(v(railr))

print vrail_peak_v vrail_final_v shunt_vgs_max_v shunt_vds_max_v
print peak1 peak2 peak3 t_ref_ok_us
print ishunt_pre_ok_ua vramp_peak_v

* ------------------------------------------------------------------------
* Clamp level on the slow ramp, and act time on the 1 mA edge
* ------------------------------------------------------------------------
meas tran vclamp_hold_v find v(railh) when i(vreph)=10e-6 cross=1

* from the 1 mA rail passing 1 V to the shunt gate passing 0.5 V
meas tran tr1v when v(rail3)=1 rise=1
meas tran tg05 when v(xstep3.xdut.gate)=0.5 rise=1
let t_act_ns = 1e9*(tg05 - tr1v)

print vclamp_hold_v t_act_ns
.endc
.end
