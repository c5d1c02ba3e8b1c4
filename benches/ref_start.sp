* ref_start: reference start-up on a rail step
* ==========================================================================
* ref_start.sp  reference start-up on a rail step
* ==========================================================================

.include ../cells/ref_beta.spice
.include ../cells/divider.spice
.include ../cells/limiter.spice
.include ../cells/clamp_detect.spice
.include ../cells/pgcomp.spice
.include ../cells/loadsw.spice
.include controls.inc

* --------------------------------------------------------------------------
* Rail, 0 V to vdd with a 1 us edge through 1 kOhm into 10 pF
* --------------------------------------------------------------------------

vsource   supply 0     pwl(0 0 5u 0 6u {vdd})
rsource   supply rail  1k
crail     rail   0     10p

* --------------------------------------------------------------------------
* Reference and its loads
* --------------------------------------------------------------------------

xcontrols rail vsw vref ref_ok pg               controls
rload     vsw  0     1meg
cload     vsw  0     1p

.control
save v(rail) v(vref) v(ref_ok)

* Every node starts at 0 V (uic), as the rail does. The operating point at
* a 0 V rail ran a res_xhigh_po body model of the divider out of range in
* some mismatch samples at ss.
tran 20n 100u 0 100n uic

* final value from the last 10 us
meas tran vref_final avg v(vref) from=90u to=100u
let t_step = 5u
let band = 0.01*vref_final
let outside = abs(v(vref) - vref_final) gt band
let t_start_us = 1e6*(vecmax(outside*time) - t_step)

* ref_ok passes half the rail; a run where it never rises reports the run length
let vdd_end = v(rail)[length(v(rail))-1]
let ok_high = v(ref_ok) gt 0.5*vdd_end
let t_ref_ok_us = 1e6*(vecmin(time + (1 - ok_high)*1) - t_step)

print vref_final t_start_us t_ref_ok_us
.endc
.end
