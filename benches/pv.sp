* pv: open-circuit photocell voltage at 1 W/m2
* ==========================================================================
* pv.sp  open-circuit photocell voltage
* ==========================================================================

.include ../cells/pv_bias.spice

.param irr = 1
.param iph = {14.7p*irr}

* --------------------------------------------------------------------------
* Both cells, open-circuit but for their light
* --------------------------------------------------------------------------
xn  0 nbias 0    pv_bias_n
xp  0 pbias 0    pv_bias_p
rn  nbias nsense 1
rp  pbias psense 1
in  0 nsense {iph}
ip  psense 0 {iph}

* an open-circuit cell has no other DC path, so the operating point starts near V_PV
.nodeset v(nbias)=0.2 v(pbias)=-0.15

.control
op
let v_pv_mv = 1000*v(nbias)
let v_pvp_mv = -1000*v(pbias)
print v_pv_mv v_pvp_mv
.endc
