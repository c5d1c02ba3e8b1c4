* ==========================================================================
* steady_core.spice  synthetic core with known rail and gate waveforms
* ==========================================================================

* Stands in for rect_core in the steady-state measurement tests. The rail,
* the stage nodes and the gates are ideal sources, so every figure of
* benches/steady.inc has a known answer.

.param rail_dc    = 1.0
.param rail_slope = 0
.param gate_off1  = 0.02
.param gate_off2  = 0.02
.param gate_off3  = 0.02
.param gate_off4  = 0.02
.param gate_amp   = 0.1
.param pv_ohm     = 1e10
.param extra_n1   = 0
.param extra_p4   = 0

.subckt isolator gate bias body
rlin  gate bias 1e9
.ends isolator

.subckt rect_stage rfp rfn vin vout nb pb vss gate_off=0
ba   a   vss  v = 0.5*(v(vin) + v(vout)) + 0.2*sin(6.283185307*920e6*time)
bb   b   vss  v = 0.5*(v(vin) + v(vout)) - 0.2*sin(6.283185307*920e6*time)
bgn1 gn1 vss  v = v(nb) + {gate_off} + {gate_amp}*sin(6.283185307*920e6*time)
bgn2 gn2 vss  v = v(nb) + {gate_off} + {gate_amp}*sin(6.283185307*920e6*time)
bgp1 gp1 vss  v = v(pb) - {gate_off} + {gate_amp}*sin(6.283185307*920e6*time)
bgp2 gp2 vss  v = v(pb) - {gate_off} + {gate_amp}*sin(6.283185307*920e6*time)
.ends rect_stage

.subckt rect_core rfp rfn vss vrail v1 v2 v3 nb1 nb2 nb3 nb4 pb1 pb2 pb3 pb4
rrf   rfp rfn 10k
brail vrail vss v = {rail_dc} + {rail_slope}*time
b1    v1    vss v = 0.25*v(vrail)
b2    v2    vss v = 0.5*v(vrail)
b3    v3    vss v = 0.75*v(vrail)
xs1   rfp rfn vss v1    nb1 pb1 vss rect_stage gate_off={gate_off1}
xs2   rfp rfn v1  v2    nb2 pb2 vss rect_stage gate_off={gate_off2}
xs3   rfp rfn v2  v3    nb3 pb3 vss rect_stage gate_off={gate_off3}
xs4   rfp rfn v3  vrail nb4 pb4 vss rect_stage gate_off={gate_off4}

* photocells: a resistor against the bench's photocurrent, V_PV = 14.7 pA x pv_ohm,
* on the core's PV-only references
rpn1  nb1 vss   {pv_ohm}
rpn2  nb2 v1    {pv_ohm}
rpn3  nb3 v2    {pv_ohm}
rpn4  nb4 v3    {pv_ohm}
rpp1  pb1 v1    {pv_ohm}
rpp2  pb2 v2    {pv_ohm}
rpp3  pb3 v3    {pv_ohm}
rpp4  pb4 vrail {pv_ohm}

* extra currents once RF is on, to move one photocell by a known amount
iextran1 vss nb1 pulse(0 {extra_n1} 1n 1n 1n 1 2)
iextrap4 pb4 vrail pulse(0 {extra_p4} 1n 1n 1n 1 2)
.ends rect_core
