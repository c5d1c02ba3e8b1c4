* ==========================================================================
* steady_gates.spice  synthetic core with free gates, known equilibrium
* ==========================================================================

* Each gate is a real node, driven through Cg by a 0.1 V sine and biased
* through an isolator whose current rises e-fold every 30 mV above its bias
* and every 50 mV below it. A gate then rests where the Bessel averages of
* both exponentials balance, 19.4 mV below its bias (tests/test_steady.py).

.param rail_dc   = 1.0
.param gate_amp  = 0.1
.param pv_ohm    = 1e10

.subckt isolator gate bias body
biso  gate bias  i = 1e-15*(exp(v(gate,bias)/0.03) - exp(-v(gate,bias)/0.05))
.ends isolator

.subckt rect_stage rfp rfn vin vout nb pb vss
ba   a   vss  v = 0.5*(v(vin) + v(vout)) + {gate_amp}*sin(6.283185307*920e6*time)
bb   b   vss  v = 0.5*(v(vin) + v(vout)) - {gate_amp}*sin(6.283185307*920e6*time)
cgn1 b   gn1  50f
cgn2 a   gn2  50f
cgp1 b   gp1  50f
cgp2 a   gp2  50f
xin1 gn1 nb  vss isolator
xin2 gn2 nb  vss isolator
xip1 gp1 pb  vss isolator
xip2 gp2 pb  vss isolator
.ends rect_stage

.subckt rect_core rfp rfn vss vrail v1 v2 v3 nb1 nb2 nb3 nb4 pb1 pb2 pb3 pb4
rrf   rfp rfn 10k
brail vrail vss v = {rail_dc}
b1    v1    vss v = 0.25*v(vrail)
b2    v2    vss v = 0.5*v(vrail)
b3    v3    vss v = 0.75*v(vrail)
xs1   rfp rfn vss v1    nb1 pb1 vss rect_stage
xs2   rfp rfn v1  v2    nb2 pb2 vss rect_stage
xs3   rfp rfn v2  v3    nb3 pb3 vss rect_stage
xs4   rfp rfn v3  vrail nb4 pb4 vss rect_stage

* photocells: a resistor against the bench's photocurrent, on the PV-only references
rpn1  nb1 vss   {pv_ohm}
rpn2  nb2 v1    {pv_ohm}
rpn3  nb3 v2    {pv_ohm}
rpn4  nb4 v3    {pv_ohm}
rpp1  pb1 v1    {pv_ohm}
rpp2  pb2 v2    {pv_ohm}
rpp3  pb3 v3    {pv_ohm}
rpp4  pb4 vrail {pv_ohm}
.ends rect_core
