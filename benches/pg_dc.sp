* pg_dc: power-good thresholds on a slow rail sweep
* ==========================================================================
* pg_dc.sp  power-good thresholds on a slow rail sweep
* ==========================================================================

.include ../cells/ref_beta.spice
.include ../cells/divider.spice
.include ../cells/pgcomp.spice
.include ../cells/loadsw.spice

* --------------------------------------------------------------------------
* Rail, 0.6 V to 1.3 V and back through 1 kOhm, 1 ms each way
* --------------------------------------------------------------------------

* 0.7 mV/us at the rail keeps the comparator's delay below 2 mV of threshold.
vsource   supply 0     pwl(0 0.6 100u 0.6 1.1m 1.3 1.2m 1.3 2.2m 0.6)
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
save v(rail) v(vref) v(pg)
tran 0.5u 2.2m 0 2u

* thresholds where pg crosses half the rail
let pg_rel = v(pg) - 0.5*v(rail)
meas tran t_rise when pg_rel=0 rise=1
meas tran t_fall when pg_rel=0 fall=1
meas tran vth_rise_v find v(rail) at=t_rise
meas tran vth_fall_v find v(rail) at=t_fall
let hyst_mv = 1000*(vth_rise_v - vth_fall_v)
meas tran vref avg v(vref) from=1.1m to=1.2m
print vth_rise_v vth_fall_v hyst_mv vref
.endc
.end
