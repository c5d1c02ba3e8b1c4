* steady_gates: steady-state procedure on the synthetic core with free gates

.include steady_gates.spice

.param pdbm    = -15
.param rload   = 200k
.param irr     = 1
.param ton     = 0
.param vguess  = 1.0

.include ../../benches/rfsource.inc
.include ../../benches/lmatch.inc
.include ../../benches/light.inc

xdut   rfp rfn 0 vrail v1 v2 v3 nb1 nb2 nb3 nb4 pb1 pb2 pb3 pb4   rect_core
rload  vrail 0 {rload}

.include ../../benches/steady.inc
