* ref_dip: reference recovery after a rail dip
* ==========================================================================
* ref_dip.sp  reference recovery after a rail dip
* ==========================================================================

.include ../cells/ref_beta.spice
.include ../cells/divider.spice
.include ../cells/limiter.spice
.include ../cells/clamp_detect.spice
.include ../cells/pgcomp.spice
.include ../cells/loadsw.spice
.include controls.inc

* --------------------------------------------------------------------------
* Rail at vdd, dip to 0.3 V for 20 us with 1 us edges
* --------------------------------------------------------------------------

vsource   supply 0     pwl(0 {vdd} 100u {vdd} 101u 0.3 121u 0.3 122u {vdd} 300u {vdd})
rsource   supply rail  1k
crail     rail   0     10p

* --------------------------------------------------------------------------
* Power-good chain and its loads
* --------------------------------------------------------------------------

xcontrols rail vsw vref ref_ok pg               controls
rload     vsw  0     1meg
cload     vsw  0     1p

.control
save v(rail) v(vref) v(ref_ok)
tran 20n 300u 0 100n

* recovery from the start of the return edge to vref within 1 % for good
meas tran vref_before avg v(vref) from=80u to=100u
meas tran vref_final  avg v(vref) from=280u to=300u
let t_return = 121u
let band = 0.01*vref_final
let outside = abs(v(vref) - vref_final) gt band
let t_recover_us = 1e6*(vecmax(outside*time) - t_return)
print vref_before vref_final t_recover_us
.endc
.end
