* rail_0dbm: rail at 0 dBm into 1 MOhm, photocells at 3 W/m2, limiter on the rail
* ==========================================================================
* rail_0dbm.sp  rail at 0 dBm with the limiter
* ==========================================================================

.include ../cells/rect_stage.spice
.include ../cells/isolator.spice
.include ../cells/pv_bias.spice
.include ../cells/rect_core.spice
.include ../cells/ref_beta.spice
.include ../cells/divider.spice
.include ../cells/limiter.spice
.include ../cells/clamp_detect.spice

* --------------------------------------------------------------------------
* Conditions
* --------------------------------------------------------------------------
.param pdbm    = 0
.param rload   = 1meg
.param irr     = 3
.param ton     = 0
.param vguess  = 1.6

.include rfsource.inc
.include lmatch.inc
.include light.inc

* --------------------------------------------------------------------------
* Core, rail management and load
* --------------------------------------------------------------------------
xdut      rfp rfn 0 vrail v1 v2 v3 nb1 nb2 nb3 nb4 pb1 pb2 pb3 pb4   rect_core
xref      vrail 0 vref nbias ref_ok           ref_beta
xdivider  vrail 0 t_lim t_on t_off            divider
xlimiter  vrail 0 vref t_lim nbias ref_ok     limiter
rload     vrail 0 {rload}

* --------------------------------------------------------------------------
* Bench-only Norton source for the balance
* --------------------------------------------------------------------------

* Fit of the rectifier core at 0 dBm and 3 W/m2, from rect_norton at tt on
* the schematic core at 15k and 22k (chain_settle.sp). It lifts the rail for
* the balance run only, and is removed before the transient.
.param inorton = 114u
.param rnorton = 175k
ibalance  0      vrail  dc {inorton}
rbalance  vrail  0      {rnorton}

* limiter start state, set from the balance run
.param vbalance = {vguess}
.param vgate    = 0
.param vlead    = 0
.param vtop     = 0

* --------------------------------------------------------------------------
* Balance of the limiter loop
* --------------------------------------------------------------------------

* The lead capacitor charges through the OTA's few nanoamperes over
* milliseconds, so the transient starts from the state that the limiter's own loop reaches
* on the Norton source with the RF off, 300 ms after a power-up from 0 V.
* An operating point does not serve: at ss every stepping fails and the
* transient operating point that ngspice falls back on leaves the reference
* and the lead network short of DC. A balance that fails a check ends the
* run before any figure is printed.
.control
set noaskquit
let balanced = 0
alterparam ton = 1
reset
save vrail vref t_lim ref_ok xlimiter.gate xlimiter.xdrive.lead xlimiter.xdrive.top
tran 1u 300m 0 20u uic
meas tran rail_early find v(vrail) at=200m
delete all
let last           = length(time) - 1
let rail_balance   = v(vrail)[last]
let gate_balance   = v(xlimiter.gate)[last]
let lead_balance   = v(xlimiter.xdrive.lead)[last]
let top_balance    = v(xlimiter.xdrive.top)[last]
let balance_err_mv = 1000*(v(t_lim)[last] - v(vref)[last])
let ok_level       = v(ref_ok)[last]/rail_balance
let lead_drop_mv   = 1000*abs(top_balance - rail_balance) + 1000*abs(gate_balance - lead_balance)
let settle_mv      = 1000*abs(rail_balance - rail_early)
print rail_balance gate_balance lead_balance top_balance balance_err_mv ok_level lead_drop_mv settle_mv
if abs(balance_err_mv) < 10 & lead_drop_mv < 1 & settle_mv < 1 & ok_level > 0.9 & rail_balance > 1 & rail_balance < 3 & gate_balance > 0.1 & gate_balance < rail_balance
  let balanced = 1
  alterparam ton      = 0
  alterparam vest     = $&rail_balance
  alterparam vbalance = $&rail_balance
  alterparam vgate    = $&gate_balance
  alterparam vlead    = $&lead_balance
  alterparam vtop     = $&top_balance
  alterparam inorton  = 0
  alterparam rnorton  = 1e15
end
if balanced = 0
  echo "limiter balance not found"
  quit 1
end
reset

* steady.inc makes its vectors in the current plot
setplot const
.endc

.include steady.inc

* --------------------------------------------------------------------------
* Limiter start state
* --------------------------------------------------------------------------
.ic v(xlimiter.gate)={vgate} v(xlimiter.xdrive.lead)={vlead} v(xlimiter.xdrive.top)={vtop}

* The reference's start-up nodes and ref_ok are held at their settled levels
* in the operating point. Left free, or with kick and fill alone held, gmin
* and source stepping failed at ss and the transient fallback stopped with a
* time step too small.
.ic v(xref.kick)=0 v(xref.fill)=0 v(xref.kickb)={vest} v(xref.fillb)={vest} v(ref_ok)={vest}

* --------------------------------------------------------------------------
* Bench-only lead servo
* --------------------------------------------------------------------------

* The Norton fit is from another corner and core, so a transconductance on
* the shunt gate moves the lead charge until the rail sits at its balance,
* with a time constant of 50 ns against the 10 pF. It is off in every
* operating point and from 0.2 us before the earliest release of the pulls.
.param gservo = 200u
.param tservo = {tsettle - trelease - 0.2u}
.csparam tservo   = {tservo}
.csparam vbalance = {vbalance}
.csparam vgate    = {vgate}
vservo  servo_on  0  pwl(0 0 1p 1 {tservo} 1 {tservo + 10n} 0)
bservo  0  xlimiter.gate  i = {gservo}*(v(vrail) - {vbalance})*v(servo_on)

* --------------------------------------------------------------------------
* Tap error over the window
* --------------------------------------------------------------------------
.control
setplot $steadyplot
let tservo0 = tservo - 10*period
meas tran servo_rail avg v(vrail) from=$&tservo0 to=$&tservo
meas tran servo_gate avg v(xlimiter.gate) from=$&tservo0 to=$&tservo
let servo_err_mv  = 1000*(servo_rail - vbalance)
let gate_moved_mv = 1000*(servo_gate - vgate)
print servo_err_mv gate_moved_mv
if released
  let tap_diff = v(t_lim) - v(vref)
  meas tran tap_diff_avg avg tap_diff from=$&tmeasure to=$&tnext
  let lim_err_mv = 1000*tap_diff_avg
  print lim_err_mv
end
.endc
