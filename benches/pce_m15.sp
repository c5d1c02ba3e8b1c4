* pce_m15: PCE at -15 dBm into 200 kOhm, photocells at 1 W/m2
* ==========================================================================
* pce_m15.sp  PCE at -15 dBm into 200 kOhm
* ==========================================================================

.include ../cells/rect_stage.spice
.include ../cells/isolator.spice
.include ../cells/pv_bias.spice
.include ../cells/rect_core.spice

* --------------------------------------------------------------------------
* Conditions
* --------------------------------------------------------------------------
.param pdbm    = -15
.param rload   = 200k
.param irr     = 1
.param ton     = 0
.param vguess  = 1.45

.include rfsource.inc
.include lmatch.inc
.include light.inc

* --------------------------------------------------------------------------
* Core and load
* --------------------------------------------------------------------------
xdut   rfp rfn 0 vrail v1 v2 v3 nb1 nb2 nb3 nb4 pb1 pb2 pb3 pb4   rect_core
rload  vrail 0 {rload}

.include steady.inc
