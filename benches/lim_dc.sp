* lim_dc: limiter rail with 1 mA into the shunt, operating point
* ==========================================================================
* lim_dc.sp  limiter rail at 1 mA of shunt current
* ==========================================================================

.include ../cells/ref_beta.spice
.include ../cells/divider.spice
.include ../cells/limiter.spice
.include ../cells/clamp_detect.spice

* --------------------------------------------------------------------------
* Rail fed by 1 mA after a 10 us ramp, 10 pF on the rail
* --------------------------------------------------------------------------
isupply   0     vrail  pwl(0 0 10u 1m)
crail     vrail 0      10p

xref      vrail 0 vref nbias ref_ok           ref_beta
xdivider  vrail 0 t_lim t_on t_off            divider
xlimiter  vrail 0 vref t_lim nbias ref_ok     limiter
cwire_vref    vref    0  5f
cwire_nbias   nbias   0  5f
cwire_ref_ok  ref_ok  0  3f
cwire_t_lim   t_lim   0  3f

.control
set noaskquit
save vrail vref ref_ok t_lim xlimiter.gate

* An operating point at 1 mA, alone or at the end of a DC sweep, runs the
* res_xhigh_po body model out of range in some samples, so the rail is
* reached by a ramp and read after 45 us of hold. The ramp starts from 0 V
* on every node, as at power-up, because the operating point at no current
* settled one sample on a false state with the rail at -0.75 V.
tran 50n 60u 0 50n uic
meas tran rail_avg   avg v(vrail)          from=55u to=60u
meas tran vref_v     avg v(vref)           from=55u to=60u
meas tran ref_ok_v   avg v(ref_ok)         from=55u to=60u
meas tran gate_v     avg v(xlimiter.gate)  from=55u to=60u
meas tran tap_v      avg v(t_lim)          from=55u to=60u
let tap_offset_mv = 1000*(tap_v - vref_v)
* A rail below 0 V is a false start state that a 1 mA source cannot make,
* so such a run prints no rail figure and its row fails.
if rail_avg > 0
  let vrail_v = rail_avg
  print vrail_v
else
  echo "false operating point: rail at $&rail_avg V"
end
print vref_v ref_ok_v tap_offset_mv gate_v
.endc
.end
