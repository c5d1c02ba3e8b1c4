* rail_m16: rail at -16 dBm into 1 MOhm, photocells at 1 W/m2
* ==========================================================================
* rail_m16.sp  rail at -16 dBm into 1 MOhm
* ==========================================================================

.include ../cells/rect_stage.spice
.include ../cells/isolator.spice
.include ../cells/pv_bias.spice
.include ../cells/rect_core.spice

* --------------------------------------------------------------------------
* Conditions
* --------------------------------------------------------------------------
.param pdbm    = -16
.param rload   = 1meg
.param irr     = 1
.param ton     = 0
.param vguess  = 2.6

.include rfsource.inc
.include lmatch.inc
.include light.inc

* --------------------------------------------------------------------------
* Core and load
* --------------------------------------------------------------------------
xdut   rfp rfn 0 vrail v1 v2 v3 nb1 nb2 nb3 nb4 pb1 pb2 pb3 pb4   rect_core
rload  vrail 0 {rload}

.include steady.inc

* 1 MOhm on the rail settles slowly, so more passes are allowed
.param passes_max = 50
