* ref_dip: reference recovery after a rail dip
* ==========================================================================
* ref_dip.sp  reference recovery after a rail dip
* ==========================================================================

.include ../cells/ref_beta.spice
.include ../cells/divider.spice
.include ../cells/pgcomp.spice
.include ../cells/loadsw.spice

* --------------------------------------------------------------------------
* Rail at vdd, dip to 0.3 V for 20 us with 1 us edges
* --------------------------------------------------------------------------

vsource   supply 0     pwl(0 {vdd} 100u {vdd} 101u 0.3 121u 0.3 122u {vdd} 300u {vdd})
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
