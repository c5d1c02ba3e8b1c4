* ref_slow: reference on a 100 ms rail ramp
* ==========================================================================
* ref_slow.sp  reference on a 100 ms rail ramp
* ==========================================================================

.include ../cells/ref_beta.spice
.include ../cells/divider.spice
.include ../cells/pgcomp.spice
.include ../cells/loadsw.spice

* --------------------------------------------------------------------------
* Rail, 0 V to vdd over 100 ms, then off and a 1 us step for comparison
* --------------------------------------------------------------------------

* The ramp is 5 uA into 1 uF scaled down to 10 pF through 1 kOhm. After
* the slow ramp the rail drops to 0 V and steps back, so the same run
* also gives the stepped reference's final value.
vsource   supply 0     pwl(0 0 100m {vdd} 101m {vdd} 101.001m 0 101.2m 0 101.201m {vdd} 101.4m {vdd})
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
save v(rail) v(vref) v(ref_ok)
tran 1u 101.4m 0 20u

* slow-ramp value over the last 100 us of the hold, stepped value at the end
meas tran vref_slow avg v(vref) from=100.9m to=101m
meas tran ref_ok_v  avg v(ref_ok) from=100.95m to=101m
meas tran vref_step avg v(vref) from=101.35m to=101.4m
let vref_err_pct = 100*abs(vref_slow - vref_step)/vref_step
print vref_slow vref_step vref_err_pct ref_ok_v
.endc
.end
