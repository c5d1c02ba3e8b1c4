* pce_m5: PCE at -5 dBm into 47 kOhm, photocells at 3 W/m2
* ==========================================================================
* pce_m5.sp  PCE at -5 dBm into 47 kOhm
* ==========================================================================

.include ../cells/rect_stage.spice
.include ../cells/isolator.spice
.include ../cells/pv_bias.spice
.include ../cells/rect_core.spice

* --------------------------------------------------------------------------
* Conditions
* --------------------------------------------------------------------------
.param pdbm    = -5
.param rload   = 47k
.param irr     = 3
.param ton     = 0
.param vguess  = 2.1

.include rfsource.inc
.include lmatch.inc
.include light.inc

* --------------------------------------------------------------------------
* Core and load
* --------------------------------------------------------------------------
xdut   rfp rfn 0 vrail v1 v2 v3 nb1 nb2 nb3 nb4 pb1 pb2 pb3 pb4   rect_core
rload  vrail 0 {rload}

.include steady.inc
