* chain_settle: control chain on a rectifier Norton source, 40 us from 0 V
* ==========================================================================
* chain_settle.sp  control chain settling and source step
* ==========================================================================

.include ../cells/ref_beta.spice
.include ../cells/divider.spice
.include ../cells/limiter.spice
.include ../cells/clamp_detect.spice
.include ../cells/pgcomp.spice
.include ../cells/loadsw.spice
.include controls.inc

* --------------------------------------------------------------------------
* Rectifier Norton fits, typical corner
* --------------------------------------------------------------------------

* Norton current and resistance of the rectifier core, each fitted to the rail at
* two loads each, rect_norton at tt (schematic core): -15 dBm at 250k and
* 500k, -10 dBm at 75k and 120k, 0 dBm and 3 W/m2 at 15k and 22k
.param inorm10 = 28.5u  rnorm10 = 264k
.param inorm15 = 12.8u  rnorm15 = 327k
.param inor0   = 114u   rnor0   = 175k

.param tstart  = 10n
.param tedge   = 5n
.param tjump   = 30u

* --------------------------------------------------------------------------
* -10 dBm copy
* --------------------------------------------------------------------------

inm10     0      railm10  pwl(0 0 {tstart} 0 {tstart+tedge} {inorm10})
rnm10     railm10 0       {rnorm10}
xm10      railm10 vswm10 vrefm10 okm10 pgm10   controls
cstm10    railm10 0       10p
rstm10    railm10 0       1meg
cmcum10   vswm10  0       1p
rmcum10   vswm10  0       1meg

* --------------------------------------------------------------------------
* 0 dBm copy
* --------------------------------------------------------------------------

inp0      0      railp0   pwl(0 0 {tstart} 0 {tstart+tedge} {inor0})
rnp0      railp0  0       {rnor0}
xp0       railp0  vswp0  vrefp0 okp0 pgp0      controls
cstp0     railp0  0       10p
rstp0     railp0  0       1meg
cmcup0    vswp0   0       1p
rmcup0    vswp0   0       1meg

* --------------------------------------------------------------------------
* Step copy, -15 dBm fit to the 0 dBm fit at tjump
* --------------------------------------------------------------------------

* The resistor is altered when the run passes tjump, and the current
* source adds the difference over one edge from the same moment.
instep    0      railst   pwl(0 0 {tstart} 0 {tstart+tedge} {inorm15})
iadd      0      railst   pwl(0 0 {tjump} 0 {tjump+tedge} {inor0-inorm15})
rnst      railst  0       {rnorm15}
xst       railst  vswst  vrefst okst pgst      controls
cstst     railst  0       10p
rstst     railst  0       1meg
cmcust    vswst   0       1p
rmcust    vswst   0       1meg

.csparam tjump = {tjump}
.csparam rnor0 = {rnor0}

.control
set noaskquit
save railm10 railp0 railst vrefm10 vrefp0 vrefst okm10 okp0 okst vswm10 vswp0 vswst xm10.xlimiter.gate xp0.xlimiter.gate xst.xlimiter.gate xm10.xlimiter.xdrive.top xp0.xlimiter.xdrive.top xst.xlimiter.xdrive.top xm10.xlimiter.xdrive.okd

* run to the jump, switch the step copy to the 0 dBm resistance, go on
* Every node starts at 0 V (uic), as at power-up. The operating point at
* no current ran a res_xhigh_po body model out of range at ss.
stop when time > $&tjump
tran 20n 40u 0 2n uic
alter rnst = $&rnor0
delete all
resume

* ------------------------------------------------------------------------
* Rail peaks
* ------------------------------------------------------------------------
meas tran peak_m10_v max v(railm10)
meas tran peak_0dbm_v max v(railp0)
let vrail_peak_v = peak_m10_v
if peak_0dbm_v > vrail_peak_v
  let vrail_peak_v = peak_0dbm_v
end
meas tran step_peak_v max v(railst) from=$&tjump to=40u
meas tran prestep_peak_v max v(railst) from=0 to=$&tjump

* ------------------------------------------------------------------------
* vref error from its final value, 20 us on
* ------------------------------------------------------------------------
meas tran vref_m10_v avg v(vrefm10) from=39u to=40u
meas tran vref_0dbm_v avg v(vrefp0) from=39u to=40u
meas tran hi_m10 max v(vrefm10) from=20u to=40u
meas tran lo_m10 min v(vrefm10) from=20u to=40u
meas tran hi_0dbm max v(vrefp0) from=20u to=40u
meas tran lo_0dbm min v(vrefp0) from=20u to=40u
let err_m10_pct = 100*(hi_m10 - vref_m10_v)/vref_m10_v
if 100*(vref_m10_v - lo_m10)/vref_m10_v > err_m10_pct
  let err_m10_pct = 100*(vref_m10_v - lo_m10)/vref_m10_v
end
let err_0dbm_pct = 100*(hi_0dbm - vref_0dbm_v)/vref_0dbm_v
if 100*(vref_0dbm_v - lo_0dbm)/vref_0dbm_v > err_0dbm_pct
  let err_0dbm_pct = 100*(vref_0dbm_v - lo_0dbm)/vref_0dbm_v
end
let vref_err_pct = err_m10_pct
if err_0dbm_pct > vref_err_pct
  let vref_err_pct = err_0dbm_pct
end

* ------------------------------------------------------------------------
* Sequence and final rails
* ------------------------------------------------------------------------
meas tran t_sw_m10 when v(vswm10)=1.1 rise=1
meas tran t_sw_0dbm when v(vswp0)=1.1 rise=1
let t_on_m10_us = 1e6*t_sw_m10
let t_on_0dbm_us = 1e6*t_sw_0dbm
meas tran rail_m10_v avg v(railm10) from=39u to=40u
meas tran rail_0dbm_v avg v(railp0) from=39u to=40u
meas tran rail_step_v avg v(railst) from=39u to=40u

print vrail_peak_v vref_err_pct step_peak_v
print peak_m10_v peak_0dbm_v prestep_peak_v err_m10_pct err_0dbm_pct
print vref_m10_v vref_0dbm_v rail_m10_v rail_0dbm_v rail_step_v t_on_m10_us t_on_0dbm_us

* waveforms for the design notes, on a 20 ns grid
linearize railm10 railp0 railst vrefm10 vrefp0 vrefst okm10 okp0 okst vswm10 vswp0 vswst xm10.xlimiter.gate xp0.xlimiter.gate xst.xlimiter.gate xm10.xlimiter.xdrive.top xp0.xlimiter.xdrive.top xst.xlimiter.xdrive.top xm10.xlimiter.xdrive.okd
wrdata chain_waves.txt railm10 railp0 railst vrefm10 vrefp0 vrefst okm10 okp0 okst vswm10 vswp0 vswst xm10.xlimiter.gate xp0.xlimiter.gate xst.xlimiter.gate xm10.xlimiter.xdrive.top xp0.xlimiter.xdrive.top xst.xlimiter.xdrive.top xm10.xlimiter.xdrive.okd
.endc
.end
