* rect_norton: rectifier core rail at one input power and load, for Norton fits
* ==========================================================================
* rect_norton.sp  rectifier rail for the Norton fits
* ==========================================================================

.include ../cells/rect_stage.spice
.include ../cells/isolator.spice
.include ../cells/pv_bias.spice
.include ../cells/rect_core.spice

* --------------------------------------------------------------------------
* Conditions, set by --at
* --------------------------------------------------------------------------
.param pdbm    = -10
.param rload   = 100k
.param irr     = 1
.param ton     = 0
.param vguess  = 1.6

* the source and light includes read these
.param pdbm_set = {pdbm}
.param irr_set  = {irr}

.include rfsource.inc
.include lmatch.inc
.include light.inc

* --------------------------------------------------------------------------
* Core and load
* --------------------------------------------------------------------------
xdut   rfp rfn 0 vrail v1 v2 v3 nb1 nb2 nb3 nb4 pb1 pb2 pb3 pb4   rect_core
rload  vrail 0 {rload}

.include steady.inc
