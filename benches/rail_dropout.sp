* rail_dropout: whole chain at 0 dBm, carrier off for 4 us once pg is high, rail peak after it
* ==========================================================================
* rail_dropout.sp  rail after a 4 us carrier dropout at 0 dBm
* ==========================================================================

.include ../cells/sagharvest.spice

* --------------------------------------------------------------------------
* Conditions
* --------------------------------------------------------------------------
.param pdbm   = 0
.param irr    = 3
.param ton    = 10n
* Once pg has been high for tpg without a break, the carrier stops with an
* edge of 20 periods, stays off for toff and returns with an edge of 20
* periods. The run ends tafter later, or at tmax if pg has not been high
* for tpg by then.
.param tpg    = 4u
.param toff   = 4u
.param tafter = 4u
.param tmax   = 30u
* points a carrier cycle
.param nstep  = 16

.param frf    = 920e6
.param period = {1/frf}
.param pav    = {1e-3*pwr(10, pdbm/10)}
.param vocpk  = {sqrt(8*100*pav)}
.param tramp  = {5*period}
.param tedge  = {20*period}

* --------------------------------------------------------------------------
* Bench clocks, 1 V per microsecond
* --------------------------------------------------------------------------

* pgtime counts the time since pg last rose above 0.8 of the rail on a
* rail above 0.8 V, and drops back to 0 V within about 10 ns whenever pg is
* below that. dclock runs from the moment pgtime reaches tpg and times the
* dropout and the rest of the run.
bpgtime 0 pgtime i = (v(pg) > 0.8*v(vrail) && v(vrail) > 0.8) ? 1u : -1e-4*v(pgtime)
cpgtime pgtime 0 1p
rpgtime pgtime 0 1e12
bdclock 0 dclock i = (v(pgtime) >= {tpg*1e6} || v(dclock) > 1e-3) ? 1u : 0
cdclock dclock 0 1p
rdclock dclock 0 1e12

* --------------------------------------------------------------------------
* Differential source, ramped in over five cycles, dropout envelope
* --------------------------------------------------------------------------
.param tedge_us = {tedge*1e6}
.param toff_us  = {toff*1e6}
benv   env  0  v = 1 - min(1, max(0, v(dclock)/{tedge_us})) + min(1, max(0, (v(dclock) - {tedge_us} - {toff_us})/{tedge_us}))
bsrcp  srcp 0  v = {0.5*vocpk}*sin(6.283185307*{frf}*(time-{ton}))*min(1, max(0, time-{ton})/{tramp})*v(env)
bsrcn  srcn 0  v = {-0.5*vocpk}*sin(6.283185307*{frf}*(time-{ton}))*min(1, max(0, time-{ton})/{tramp})*v(env)
rsrcp  srcp mp 50
rsrcn  srcn mn 50

.include lmatch.inc
.include light.inc

* --------------------------------------------------------------------------
* Front end, storage and microcontroller load
* --------------------------------------------------------------------------
xdut    rfp rfn vrail vsw pg 0 v1 v2 v3 nb1 nb2 nb3 nb4 pb1 pb2 pb3 pb4   sagharvest
cstore  vrail 0 10p
rstore  vrail 0 1meg
cmcu    vsw   0 1p
rmcu    vsw   0 1meg

* standby: light on, no RF, every photocell at its open-circuit voltage
.nodeset v(nb1)=0.2 v(nb2)=0.2 v(nb3)=0.2 v(nb4)=0.2
.nodeset v(pb1)=-0.15 v(pb2)=-0.15 v(pb3)=-0.15 v(pb4)=-0.15

.csparam period = {period}
.csparam tedge  = {tedge}
.csparam toff   = {toff}
.csparam tpg    = {tpg}
.csparam tafter = {tafter}
.csparam tmax   = {tmax}
.csparam nstep  = {nstep}

.control
set noaskquit
* The standby operating point goes straight to gmin stepping, with no
* transient fallback. The direct iteration fails at every corner and at ss
* overflowed the clamp detector's res_xhigh_po sink on the way.
optran 0 1 1 0 0 0
save vrail vsw pg pgtime dclock env xdut.ref_ok xdut.vref xdut.t_lim xdut.xlimiter.gate
let tstep  = period/nstep
let tprint = 10n
let clock_end = 1e6*(2*tedge + toff + tafter)
stop when v(dclock) > $&clock_end
tran $&tprint $&tmax 0 $&tstep

* A run that ends before the carrier has returned and run tafter prints no
* figure, and pg must have stayed above 0.8 of the rail over the tpg
* before the drop.
let tpg_us = 1e6*tpg
meas tran tdrop when v(pgtime)=$&tpg_us rise=1
let tback = tdrop + tedge + toff
let last  = length(time) - 1
let tend  = time[last] - 1n
let clock_last = dclock[last]
let tpg_from = tdrop - tpg + 20n
meas tran pg_low_min min v(pg) from=$&tpg_from to=$&tdrop
meas tran rail_at_drop find v(vrail) at=$&tdrop
let pg_held = pg_low_min/rail_at_drop

meas tran rail_drop_min_v min v(vrail) from=$&tdrop to=$&tback
meas tran peak_return max v(vrail) from=$&tback to=$&tend
let t_drop_us      = 1e6*tdrop
let rail_before_v  = rail_at_drop
let wrail = v(vrail)
let wtap  = v(xdut.t_lim)
let wref  = v(xdut.vref)
let wgate = v(xdut.xlimiter.gate)
let rail_end_v     = wrail[last]
let lim_err_end_mv = 1000*(wtap[last] - wref[last])
let gate_end_v     = wgate[last]
print t_drop_us pg_held rail_before_v rail_drop_min_v rail_end_v lim_err_end_mv gate_end_v
if pg_held > 0.8 & clock_last > clock_end
  let vrail_peak_return_v = peak_return
  print vrail_peak_return_v
else
  echo "pg was not high over the tpg before the drop, or the run ended before tafter"
end

* waveforms on the 10 ns print grid
linearize v(vrail) v(vsw) v(pg) v(xdut.ref_ok) v(xdut.vref) v(xdut.t_lim) v(xdut.xlimiter.gate)
wrdata rail_dropout_waves.txt v(vrail) v(vsw) v(pg) v(xdut.ref_ok) v(xdut.vref) v(xdut.t_lim) v(xdut.xlimiter.gate)
.endc
