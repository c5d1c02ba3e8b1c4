* pce_m20: PCE at -20 dBm into 200 kOhm, photocells at 3 W/m2
* ==========================================================================
* pce_m20.sp  PCE at -20 dBm into 200 kOhm
* ==========================================================================

.include ../cells/rect_stage.spice
.include ../cells/isolator.spice
.include ../cells/pv_bias.spice
.include ../cells/rect_core.spice

* --------------------------------------------------------------------------
* Conditions
* --------------------------------------------------------------------------
.param pdbm    = -20
.param rload   = 200k
.param irr     = 3
.param ton     = 0
.param vguess  = 0.7

.include rfsource.inc
.include lmatch.inc
.include light.inc

* --------------------------------------------------------------------------
* Core and load
* --------------------------------------------------------------------------
xdut   rfp rfn 0 vrail v1 v2 v3 nb1 nb2 nb3 nb4 pb1 pb2 pb3 pb4   rect_core
rload  vrail 0 {rload}

.include steady.inc
