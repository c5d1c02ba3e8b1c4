* pg_ramp: switch closing on a 100 us rail ramp
* ==========================================================================
* pg_ramp.sp  switch closing on a 100 us rail ramp
* ==========================================================================

.include ../cells/ref_beta.spice
.include ../cells/divider.spice
.include ../cells/pgcomp.spice
.include ../cells/loadsw.spice

* --------------------------------------------------------------------------
* Rail: slow sweep for the static threshold, off, then the 100 us ramp
* --------------------------------------------------------------------------

* The static rising threshold comes from the 1 ms sweep of this circuit,
* never from pg's own edge in the ramp, so a late comparator shows.
vsource   supply 0     pwl(0 0.6 100u 0.6 1.1m 1.3 1.2m 1.3 1.201m 0 1.5m 0 1.6m 1.5 1.7m 1.5)
rsource   supply rail  1k
crail     rail   0     10p

* --------------------------------------------------------------------------
* Power-good chain and its loads
* --------------------------------------------------------------------------

xref      rail 0 vref nbias ref_ok              ref_beta
xdivider  rail 0 t_lim t_on t_off               divider
xpgcomp   rail 0 vref t_on t_off nbias ref_ok pg pgcomp
xloadsw   rail 0 pg vsw                         loadsw
rload     vsw  0     1meg
cload     vsw  0     1p

* limiter inputs: its OTA gate on vref and its two unit tails on nbias
xlim_gate lim_drain vref lim_tail 0  sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlim_t1   lim_tail nbias 0 0         sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlim_t2   lim_tail nbias 0 0         sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
rlim      rail lim_drain 10meg

.control
save v(rail) v(vref) v(pg) v(vsw)
tran 0.1u 1.7m 0 0.2u

* static threshold
let pg_rel = v(pg) - 0.5*v(rail)
meas tran t_static when pg_rel=0 rise=1
meas tran vth_static_v find v(rail) at=t_static

* ramp crossing of the static threshold, pg and switch after it
let after = time gt 1.5m
let rail_above = after*(v(rail) gt vth_static_v)
let t_cross = vecmin(time + (1 - rail_above)*1)
let pg_high = after*(v(pg) gt 0.5*v(rail))*(v(rail) gt 0.5)
let t_pg = vecmin(time + (1 - pg_high)*1)
let sw_closed = after*(v(vsw) gt 0.9*v(rail))*(v(rail) gt 0.5)
let t_sw = vecmin(time + (1 - sw_closed)*1)
let t_close_us = 1e6*(t_sw - t_cross)
let t_pg_us = 1e6*(t_pg - t_cross)
print vth_static_v t_close_us t_pg_us
.endc
.end
