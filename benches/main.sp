* main: whole chain from standby, RF on at -10 dBm, until the switched rail passes 1.1 V
* ==========================================================================
* main.sp  whole-chain start-up from standby
* ==========================================================================

.include ../cells/sagharvest.spice

* --------------------------------------------------------------------------
* Conditions
* --------------------------------------------------------------------------
.param pdbm  = -10
.param irr   = 1
.param ton   = 10n

.include rfsource.inc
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
.csparam ton    = {ton}

.control
set noaskquit
save vrail vsw pg xdut.ref_ok xdut.vref
* The carrier is resolved at 32 points a cycle, half the step of the
* conversion benches, because the ff run is the longest of the sign-off.
* At tt this step moved rise_m10's crossing by 0.4 % and this bench's
* switch time by 0.3 % against 64 points.
let tstep = period/32
let tprint = 10n
let tstop = ton + 22u

* The run stops 0.5 us after its event, the switched rail at 1.1 V, or at 22 us,
* so that the rail peak covers the load switch closing.
stop when v(vsw) > 1.12
tran $&tprint $&tstop 0 $&tstep
let tafter = time[length(time) - 1] + 0.5u
if tafter < tstop
  delete all
  stop when time > $&tafter
  resume
end
* ref_ok and pg follow a rail below 0.5 V part way, so their edges are taken at 0.6 V
meas tran t_switch  when v(vsw)=1.1 rise=1
meas tran t_refok   when v(xdut.ref_ok)=0.6 rise=1
meas tran t_power   when v(pg)=0.6 rise=1
meas tran t_rail    when v(vrail)=1.1 rise=1
meas tran vrail_peak_v max v(vrail)
let t_on_us     = (t_switch - ton)*1e6
let t_ref_ok_us = (t_refok - ton)*1e6
let t_pg_us     = (t_power - ton)*1e6
let t_rail_us   = (t_rail - ton)*1e6
print t_on_us t_rail_us t_ref_ok_us t_pg_us vrail_peak_v

* waveforms for doc/plots, on the 10 ns print grid
linearize v(vrail) v(vsw) v(pg) v(xdut.ref_ok)
wrdata main_waves.txt v(vrail) v(vsw) v(pg) v(xdut.ref_ok)
.endc
