* rise_m10: rail from standby into 10 pF || 1 MOhm after RF on at -10 dBm
* ==========================================================================
* rise_m10.sp  rail rise from standby at -10 dBm
* ==========================================================================

.include ../cells/rect_stage.spice
.include ../cells/isolator.spice
.include ../cells/pv_bias.spice
.include ../cells/rect_core.spice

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
* Core and storage
* --------------------------------------------------------------------------
xdut    rfp rfn 0 vrail v1 v2 v3 nb1 nb2 nb3 nb4 pb1 pb2 pb3 pb4   rect_core
cstore  vrail 0 10p
rstore  vrail 0 1meg

* standby: light on, no RF, every photocell at its open-circuit voltage
.nodeset v(nb1)=0.2 v(nb2)=0.2 v(nb3)=0.2 v(nb4)=0.2
.nodeset v(pb1)=-0.15 v(pb2)=-0.15 v(pb3)=-0.15 v(pb4)=-0.15

.csparam period = {period}
.csparam ton    = {ton}

.control
set noaskquit
let tstep = period/64
let tstop = ton + 1.2u
let tgate0 = ton + 1u - 10*period
let tgate1 = ton + 1u
tran $&tstep $&tstop 0 $&tstep
meas tran t_cross when v(vrail)=1.1 rise=1
let t_rise_us = (t_cross - ton)*1e6
meas tran vrail_end_v avg v(vrail) from=$&tgate0 to=$&tgate1

* gate-bias error at 1 us: each gate's cycle average against its bias node
let gate_bias_err = 0
let offset = v(xdut.xs1.gn1) - v(nb1)
meas tran offset_avg avg offset from=$&tgate0 to=$&tgate1
if abs(offset_avg) > gate_bias_err
  let gate_bias_err = abs(offset_avg)
end
let offset = v(xdut.xs1.gn2) - v(nb1)
meas tran offset_avg avg offset from=$&tgate0 to=$&tgate1
if abs(offset_avg) > gate_bias_err
  let gate_bias_err = abs(offset_avg)
end
let offset = v(xdut.xs1.gp1) - v(pb1)
meas tran offset_avg avg offset from=$&tgate0 to=$&tgate1
if abs(offset_avg) > gate_bias_err
  let gate_bias_err = abs(offset_avg)
end
let offset = v(xdut.xs1.gp2) - v(pb1)
meas tran offset_avg avg offset from=$&tgate0 to=$&tgate1
if abs(offset_avg) > gate_bias_err
  let gate_bias_err = abs(offset_avg)
end
let offset = v(xdut.xs2.gn1) - v(nb2)
meas tran offset_avg avg offset from=$&tgate0 to=$&tgate1
if abs(offset_avg) > gate_bias_err
  let gate_bias_err = abs(offset_avg)
end
let offset = v(xdut.xs2.gn2) - v(nb2)
meas tran offset_avg avg offset from=$&tgate0 to=$&tgate1
if abs(offset_avg) > gate_bias_err
  let gate_bias_err = abs(offset_avg)
end
let offset = v(xdut.xs2.gp1) - v(pb2)
meas tran offset_avg avg offset from=$&tgate0 to=$&tgate1
if abs(offset_avg) > gate_bias_err
  let gate_bias_err = abs(offset_avg)
end
let offset = v(xdut.xs2.gp2) - v(pb2)
meas tran offset_avg avg offset from=$&tgate0 to=$&tgate1
if abs(offset_avg) > gate_bias_err
  let gate_bias_err = abs(offset_avg)
end
let offset = v(xdut.xs3.gn1) - v(nb3)
meas tran offset_avg avg offset from=$&tgate0 to=$&tgate1
if abs(offset_avg) > gate_bias_err
  let gate_bias_err = abs(offset_avg)
end
let offset = v(xdut.xs3.gn2) - v(nb3)
meas tran offset_avg avg offset from=$&tgate0 to=$&tgate1
if abs(offset_avg) > gate_bias_err
  let gate_bias_err = abs(offset_avg)
end
let offset = v(xdut.xs3.gp1) - v(pb3)
meas tran offset_avg avg offset from=$&tgate0 to=$&tgate1
if abs(offset_avg) > gate_bias_err
  let gate_bias_err = abs(offset_avg)
end
let offset = v(xdut.xs3.gp2) - v(pb3)
meas tran offset_avg avg offset from=$&tgate0 to=$&tgate1
if abs(offset_avg) > gate_bias_err
  let gate_bias_err = abs(offset_avg)
end
let offset = v(xdut.xs4.gn1) - v(nb4)
meas tran offset_avg avg offset from=$&tgate0 to=$&tgate1
if abs(offset_avg) > gate_bias_err
  let gate_bias_err = abs(offset_avg)
end
let offset = v(xdut.xs4.gn2) - v(nb4)
meas tran offset_avg avg offset from=$&tgate0 to=$&tgate1
if abs(offset_avg) > gate_bias_err
  let gate_bias_err = abs(offset_avg)
end
let offset = v(xdut.xs4.gp1) - v(pb4)
meas tran offset_avg avg offset from=$&tgate0 to=$&tgate1
if abs(offset_avg) > gate_bias_err
  let gate_bias_err = abs(offset_avg)
end
let offset = v(xdut.xs4.gp2) - v(pb4)
meas tran offset_avg avg offset from=$&tgate0 to=$&tgate1
if abs(offset_avg) > gate_bias_err
  let gate_bias_err = abs(offset_avg)
end
let gate_bias_err_mv = 1000*gate_bias_err
print t_rise_us vrail_end_v gate_bias_err_mv
.endc
