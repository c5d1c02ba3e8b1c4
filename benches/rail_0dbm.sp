* rail_0dbm: rail at 0 dBm into 1 MOhm, photocells at 3 W/m2, limiter on the rail
* ==========================================================================
* rail_0dbm.sp  rail at 0 dBm with the limiter
* ==========================================================================

.include ../cells/rect_stage.spice
.include ../cells/isolator.spice
.include ../cells/pv_bias.spice
.include ../cells/rect_core.spice
.include ../cells/ref_beta.spice
.include ../cells/divider.spice
.include ../cells/limiter.spice

* --------------------------------------------------------------------------
* Conditions
* --------------------------------------------------------------------------
.param pdbm    = 0
.param rload   = 1meg
.param irr     = 3
.param ton     = 0
.param vguess  = 1.6

.include rfsource.inc
.include lmatch.inc
.include light.inc

* --------------------------------------------------------------------------
* Core, rail management and load
* --------------------------------------------------------------------------
xdut      rfp rfn 0 vrail v1 v2 v3 nb1 nb2 nb3 nb4 pb1 pb2 pb3 pb4   rect_core
xref      vrail 0 vref nbias ref_ok           ref_beta
xdivider  vrail 0 t_lim t_on t_off            divider
xlimiter  vrail 0 vref t_lim nbias ref_ok     limiter
rload     vrail 0 {rload}

.include steady.inc
