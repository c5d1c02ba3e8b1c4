* lim_loop: limiter loop phase margin over rail capacitance and shunt current
* ==========================================================================
* lim_loop.sp  limiter loop gain by Tian's method
* ==========================================================================

.include ../cells/ref_beta.spice
.include ../cells/limiter.spice
.include ../cells/clamp_detect.spice

* --------------------------------------------------------------------------
* Divider stand-in, t_lim at 10/34 of the rail, 31 MOhm of res_xhigh_po
* --------------------------------------------------------------------------

* Three equal upper pieces and one lower piece of the same sheet and field,
* so the ratio holds at every corner.
.subckt tapstring top tap bot
xupper1  top    upper1  bot  sky130_fd_pr__res_xhigh_po w=0.35 l=1000
xupper2  upper1 upper2  bot  sky130_fd_pr__res_xhigh_po w=0.35 l=1000
xupper3  upper2 tap     bot  sky130_fd_pr__res_xhigh_po w=0.35 l=1000
xlower   tap    bot     bot  sky130_fd_pr__res_xhigh_po w=0.35 l=1250
cwire_tap tap   bot     5f
.ends tapstring

* --------------------------------------------------------------------------
* Rail: rectifier Norton equivalent and the storage capacitor
* --------------------------------------------------------------------------

* Tian's two injections need two runs. Two identical copies, one per
* injection, give both in one AC analysis.
.param inorton=260u crail=5p

* Output resistance of the rectifier core against the current that it
* delivers at a 1.65 V rail, rnorton = rlaw*(ilaw/I)^alaw, fitted within 3 %
* to rect_norton at tt at -15, -10, -5 and 0 dBm, two loads each
.param rlaw = 264k  ilaw = 21u  alaw = 0.235
.csparam rlaw = {rlaw}
.csparam ilaw = {ilaw}
.csparam alaw = {alaw}

* The loop is broken at the shunt gate, the one node that the tap, the
* reference's own rail dependence and the lead path all pass through. The
* limiter's gate drive and its shunt are instantiated apart, with the
* injection between them.

* The drive's ref_ok input is its own supply: every point is taken with the
* reference valid, where ref_ok sits at the rail through the reference's
* NOR. Fed from that NOR, the enable closed a loop through fill, ref_ok and
* the whole limiter inside each operating-point search, and at tt the
* search for the 1 mA point failed every homotopy (doc/notes/limiter_loop.md,
* section 8). The reference's own ref_ok output is left unloaded.

* voltage-injection copy
inortv   0       railv   {inorton}
rnortv   railv   0       10k
crailv   railv   0       {crail}
vlimv    railv   vddv    0
xrefv    railv   0       vrefv nbiasv okv   ref_beta
xdivv    railv   tapv    0     tapstring
xdrivev  vddv    0       vrefv tapv nbiasv vddv gatedv repv limiter_drive
xshuntv  vddv    0       gatesv repv        limiter_shunt
vinj     gatedv  gatesv  dc 0 ac 1

* current-injection copy
inorti   0       raili   {inorton}
rnorti   raili   0       10k
craili   raili   0       {crail}
vlimi    raili   vddi    0
xrefi    raili   0       vrefi nbiasi oki   ref_beta
xdivi    raili   tapi    0     tapstring
xdrivei  vddi    0       vrefi tapi nbiasi vddi gatedi repi limiter_drive
xshunti  vddi    0       gatesi repi        limiter_shunt
vprobe   gatedi  gatesi  dc 0
iinj     0       gatesi  dc 0 ac 1

.nodeset v(railv)=1.65 v(raili)=1.65 v(tapv)=0.485 v(tapi)=0.485

* Every operating point is taken with the reference valid and the clamp
* idle, the state in which the loop regulates. Without these guesses the
* gmin and source stepping of some points wandered through a res_xhigh_po
* body (the clamp detector's sink, or this deck's own tap string at ss),
* whose model overflowed, and at ff one point settled on a false state with
* the rail at -0.77 V.
.nodeset v(okv)=1.65 v(oki)=1.65
.nodeset v(xdrivev.okb)=0 v(xdrivei.okb)=0 v(xdrivev.okbb)=1.65 v(xdrivei.okbb)=1.65
.nodeset v(xdrivev.okd)=0 v(xdrivei.okd)=0 v(xdrivev.fire)=0 v(xdrivei.fire)=0
.nodeset v(xdrivev.trip)=1.65 v(xdrivei.trip)=1.65
.nodeset v(vrefv)=0.47 v(vrefi)=0.47 v(gatedv)=0.5 v(gatesv)=0.5 v(gatedi)=0.5 v(gatesi)=0.5
.nodeset v(xdivv.upper1)=1.26 v(xdivi.upper1)=1.26 v(xdivv.upper2)=0.87 v(xdivi.upper2)=0.87

* Guesses for every other node of the gate drive, rounded to 10 mV from an
* operating point of this deck at tt with 1 mA in the shunt. With the ones
* above only, the onset point at tt settled on a false state with every node
* negative (rail -0.82 V); with guesses for the drive's main nodes or for its
* stacks alone it still did, with all of them it did not.
* hand-over and clamp, idle with ref_ok high
.nodeset v(xdrivev.okhb)=1.65 v(xdrivev.okh)=0 v(xdrivev.pen)=1.52 v(xdrivev.pmid)=1.47 v(xdrivev.hmid)=0
.nodeset v(xdrivei.okhb)=1.65 v(xdrivei.okh)=0 v(xdrivei.pen)=1.52 v(xdrivei.pmid)=1.47 v(xdrivei.hmid)=0
* replica and floor mirrors
.nodeset v(xdrivev.pb)=0.44 v(xdrivev.pf)=0.95 v(xdrivev.fsw)=0.95 v(xdrivev.fs1)=0.07
.nodeset v(xdrivev.fs2)=0.04 v(xdrivev.fs3)=0.03 v(xdrivev.fs4)=0.02 v(xdrivev.fs5)=0.02
.nodeset v(xdrivev.fs6)=0.01 v(xdrivev.fs7)=0
.nodeset v(xdrivei.pb)=0.44 v(xdrivei.pf)=0.95 v(xdrivei.fsw)=0.95 v(xdrivei.fs1)=0.07
.nodeset v(xdrivei.fs2)=0.04 v(xdrivei.fs3)=0.03 v(xdrivei.fs4)=0.02 v(xdrivei.fs5)=0.02
.nodeset v(xdrivei.fs6)=0.01 v(xdrivei.fs7)=0
* tail stacks
.nodeset v(xdrivev.rt1)=1.44 v(xdrivev.rt2)=1.48 v(xdrivev.rt3)=1.50 v(xdrivev.rt4)=1.52
.nodeset v(xdrivev.rt5)=1.54 v(xdrivev.rt6)=1.55 v(xdrivev.rt7)=1.57 v(xdrivev.rt8)=1.58
.nodeset v(xdrivev.rt9)=1.59 v(xdrivev.rt10)=1.60 v(xdrivev.rt11)=1.61 v(xdrivev.rt12)=1.62
.nodeset v(xdrivev.rt13)=1.63 v(xdrivev.rt14)=1.63 v(xdrivev.rt15)=1.64
.nodeset v(xdrivev.ft1)=1.58 v(xdrivev.ft2)=1.60 v(xdrivev.ft3)=1.62 v(xdrivev.ft4)=1.63
.nodeset v(xdrivev.ft5)=1.63 v(xdrivev.ft6)=1.64 v(xdrivev.ft7)=1.65
.nodeset v(xdrivei.rt1)=1.44 v(xdrivei.rt2)=1.48 v(xdrivei.rt3)=1.50 v(xdrivei.rt4)=1.52
.nodeset v(xdrivei.rt5)=1.54 v(xdrivei.rt6)=1.55 v(xdrivei.rt7)=1.57 v(xdrivei.rt8)=1.58
.nodeset v(xdrivei.rt9)=1.59 v(xdrivei.rt10)=1.60 v(xdrivei.rt11)=1.61 v(xdrivei.rt12)=1.62
.nodeset v(xdrivei.rt13)=1.63 v(xdrivei.rt14)=1.63 v(xdrivei.rt15)=1.64
.nodeset v(xdrivei.ft1)=1.58 v(xdrivei.ft2)=1.60 v(xdrivei.ft3)=1.62 v(xdrivei.ft4)=1.63
.nodeset v(xdrivei.ft5)=1.63 v(xdrivei.ft6)=1.64 v(xdrivei.ft7)=1.65
* OTA
.nodeset v(xdrivev.tail)=1.35 v(xdrivev.in1_1)=1.30 v(xdrivev.in1_2)=1.32 v(xdrivev.in1_3)=1.34
.nodeset v(xdrivev.in2_1)=1.30 v(xdrivev.in2_2)=1.32 v(xdrivev.in2_3)=1.34 v(xdrivev.n3)=0.43
.nodeset v(xdrivev.dmp)=0.02 v(xdrivev.dref)=0.53
.nodeset v(xdrivei.tail)=1.35 v(xdrivei.in1_1)=1.30 v(xdrivei.in1_2)=1.32 v(xdrivei.in1_3)=1.34
.nodeset v(xdrivei.in2_1)=1.30 v(xdrivei.in2_2)=1.32 v(xdrivei.in2_3)=1.34 v(xdrivei.n3)=0.43
.nodeset v(xdrivei.dmp)=0.02 v(xdrivei.dref)=0.53
* lead and edge holds
.nodeset v(xdrivev.top)=1.65 v(xdrivev.lead)=0.5 v(xdrivev.edge)=0.71 v(xdrivev.wmid)=0.71
.nodeset v(xdrivev.awmid)=0 v(xdrivev.awlim)=0
.nodeset v(xdrivei.top)=1.65 v(xdrivei.lead)=0.5 v(xdrivei.edge)=0.71 v(xdrivei.wmid)=0.71
.nodeset v(xdrivei.awmid)=0 v(xdrivei.awlim)=0

.control
* No transient fallback: a point whose operating point is not found fails
* the run. ngspice's default fallback integrates 10 us from 0 V and takes
* that state, which at tt gave unsettled points (rail 0.47 V at 1 mA).
optran 1 1 1 0 0 0
save v(gatedv) v(gatesv) v(railv) i(vprobe) i(vlimv)

* ------------------------------------------------------------------------
* Quiescent current, rail held at 1.2 V and 1.6 V by a stiff Norton source
* ------------------------------------------------------------------------
alter rnortv = 1
alter inortv = 1.2
op
setplot const
let limiter_iq_na = 1e9*op1.i(vlimv)
destroy all
alter inortv = 1.6
op
setplot const
let limiter_i1v6_na = 1e9*op1.i(vlimv)
destroy all
alter rnortv = 10k

* ------------------------------------------------------------------------
* Onset rail, from a run with 100 uA in the shunt
* ------------------------------------------------------------------------
let rnow = rlaw*(ilaw/100u)^alaw
alter rnortv = rnow
alter rnorti = rnow
let inew = 1.65/rnow + 100u
alter inortv = inew
alter inorti = inew
op
setplot const
let vonset = op1.v(railv)
destroy all

* Every operating point must sit on the regulating rail. A rail outside 1.4
* to 1.9 V is a false state of the search, and the run then prints no
* margin.
let bad_points = 0
if vonset < 1.4
  let bad_points = bad_points + 1
end
if vonset > 1.9
  let bad_points = bad_points + 1
end

* ------------------------------------------------------------------------
* Grid: shunt current 0.05 uA to 1 mA and rail capacitance 5 pF to 1 uF,
* three points a decade each
* ------------------------------------------------------------------------
let pm_deg = 1000
let pm_loop_dc = 0
let pm_crail_pf = 0
let pm_ishunt_ua = 0
let pm_fc_hz = 0
let pm_rnorton_k = 0
let pm_points = 0
let ac_runs = 0
let op_runs = 0
let loop_dc_min = 1e30
let ishunt_min_ua = 1e6
let ishunt_max_ua = 0
let k = 0
while k < 14
  let itarget = 5e-8*10^(k/3)
  if k = 13
    let itarget = 1e-3
  end

  * Norton resistance from the law at the delivered current, which adds
  * the reference and divider currents to the shunt's
  let rnow = rlaw*(ilaw/(itarget + 110n))^alaw
  alter rnortv = rnow
  alter rnorti = rnow

  * Norton current for the target, corrected from the limiter current drawn
  let inew = vonset/rnow + 60n + itarget
  let pass = 0
  while pass < 4
    alter inortv = inew
    alter inorti = inew
    op
    setplot const
    let inew = inew + itarget - op1.i(vlimv)
    let ishunt = op1.i(vlimv)
    let vpoint = op1.v(railv)
    let op_runs = op_runs + 1 + 0*op1.v(railv)
    destroy all
    let pass = pass + 1
  end
  if vpoint < 1.4
    let bad_points = bad_points + 1
  end
  if vpoint > 1.9
    let bad_points = bad_points + 1
  end
  if 1e6*ishunt < ishunt_min_ua
    let ishunt_min_ua = 1e6*ishunt
  end
  if 1e6*ishunt > ishunt_max_ua
    let ishunt_max_ua = 1e6*ishunt
  end

  let m = 0
  while m < 17
    let cnow = 5e-12*10^(m/3)
    if m = 16
      let cnow = 1e-6
    end
    alter crailv = cnow
    alter craili = cnow

    * The sweep starts far below the integrator's own pole at the gate, so
    * its first point gives the loop gain at DC.
    ac dec 6 1e-5 1g

    * Tian: voltage ratio, current ratio, then the loop gain
    let tvolt = -v(gatedv)/v(gatesv)
    let tcurr = -i(vprobe)/(i(vprobe)+1)
    let tloop = (tvolt*tcurr - 1)/(tvolt + tcurr + 2)
    let tmag = mag(tloop)
    let tphase = cph(tloop)*180/pi
    let freq = real(frequency)
    let tdc = real(tloop[0])

    * worst margin over every unity crossing of this run
    let pmrun = 1000
    let fcrun = 0
    let q = 0
    while q < length(tmag)-1
      if (tmag[q]-1)*(tmag[q+1]-1) < 0
        let x = log10(tmag[q])/(log10(tmag[q])-log10(tmag[q+1]))
        let pmcross = 180 + tphase[q] + x*(tphase[q+1]-tphase[q])
        if pmcross < pmrun
          let pmrun = pmcross
          let fcrun = freq[q]*(freq[q+1]/freq[q])^x
        end
      end
      let q = q + 1
    end

    setplot const
    let ac_runs = ac_runs + 1 + 0*ac1.tdc
    if ac1.tdc < loop_dc_min
      let loop_dc_min = ac1.tdc
    end
    if ac1.pmrun < 1000
      let pm_points = pm_points + 1
    end
    if ac1.pmrun < pm_deg
      let pm_deg = ac1.pmrun
      let pm_loop_dc = ac1.tdc
      let pm_crail_pf = cnow*1e12
      let pm_ishunt_ua = ishunt*1e6
      let pm_fc_hz = ac1.fcrun
      let pm_rnorton_k = rnow/1k
    end
    destroy all
    let m = m + 1
  end
  let k = k + 1
end

let vrail_onset_v = vonset
print limiter_iq_na limiter_i1v6_na vrail_onset_v
print ishunt_min_ua ishunt_max_ua loop_dc_min

* pm_deg is printed only from a whole grid: every point on the regulating
* rail, an operating point from every pass, a loop gain from every AC run,
* at least one unity crossing, and a positive loop gain at DC everywhere. A
* loop gain at DC that is not positive means that another loop is closed
* through the gate, so no margin of this grid is valid. Otherwise the row
* fails as unmeasured.
print bad_points op_runs ac_runs
let grid_ok = 1
if op_runs < 56
  echo "operating points not found: $&op_runs of 56 grid passes gave one"
  let grid_ok = 0
end
if bad_points > 0
  echo "operating points off the regulating rail: $&bad_points"
  let grid_ok = 0
end
if ac_runs < 238
  echo "AC runs without a loop gain: $&ac_runs of 238 gave one"
  let grid_ok = 0
end
if pm_points < 1
  echo "no unity crossing on the grid"
  let grid_ok = 0
end
if loop_dc_min <= 0
  echo "loop gain at DC not positive: $&loop_dc_min"
  let grid_ok = 0
end
if grid_ok > 0
  print pm_deg pm_loop_dc pm_crail_pf pm_ishunt_ua pm_fc_hz pm_rnorton_k pm_points
else
  print pm_loop_dc pm_crail_pf pm_ishunt_ua pm_points
end
.endc
.end
