* ref_start: reference start-up on a rail step
* ==========================================================================
* ref_start.sp  reference start-up on a rail step
* ==========================================================================

.include ../cells/ref_beta.spice
.include ../cells/divider.spice
.include ../cells/pgcomp.spice
.include ../cells/loadsw.spice

* --------------------------------------------------------------------------
* Rail, 0 V to vdd with a 1 us edge through 1 kOhm into 10 pF
* --------------------------------------------------------------------------

vsource   supply 0     pwl(0 0 5u 0 6u {vdd})
rsource   supply rail  1k
crail     rail   0     10p

* --------------------------------------------------------------------------
* Reference and its loads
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
save v(rail) v(vref) v(ref_ok)
tran 20n 100u 0 100n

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
