* s11: differential reflection at 920 MHz and -15 dBm, photocells at 1 W/m2
* ==========================================================================
* s11.sp  differential reflection at -15 dBm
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

.csparam frf = {frf}
.csparam rind = {rind}
.csparam cshunt = {cshunt}

* --------------------------------------------------------------------------
* Input impedance at the source terminals, from the fundamental
* --------------------------------------------------------------------------
.control
setplot $steadyplot
let points  = length(time)
let opening = points - 1 - 64*ncycles
let closing = points - 2
let phase   = 2*pi*frf*time
let vdiff   = v(mp) - v(mn)
let idiff   = (v(srcp) - v(mp))/50
let vcos    = vdiff*cos(phase)
let vsin    = vdiff*sin(phase)
let icos    = idiff*cos(phase)
let isin    = idiff*sin(phase)
let vre     = 2*mean(vcos[opening,closing])
let vim     = 2*mean(vsin[opening,closing])
let ire     = 2*mean(icos[opening,closing])
let iim     = 2*mean(isin[opening,closing])
let isq     = ire*ire + iim*iim
let zre     = (vre*ire + vim*iim)/isq
let zim     = (vre*iim - vim*ire)/isq
let nre     = zre - 100
let dre     = zre + 100
let gamma   = sqrt((nre*nre + zim*zim)/(dre*dre + zim*zim))
let s11_db  = 20*log10(gamma)
 
* the core alone, behind the match: leg current less the shunt capacitor's
let cdiff   = v(rfp) - v(rfn)
let kdiff   = (v(lxp) - v(rfp))/(rind/2)
let ccos    = cdiff*cos(phase)
let csin    = cdiff*sin(phase)
let kcos    = kdiff*cos(phase)
let ksin    = kdiff*sin(phase)
let cre     = 2*mean(ccos[opening,closing])
let cim     = 2*mean(csin[opening,closing])
let kre     = 2*mean(kcos[opening,closing])
let kim     = 2*mean(ksin[opening,closing])
let omega   = 2*pi*frf
let kre     = kre - omega*cshunt*cim
let kim     = kim + omega*cshunt*cre
let gcore   = (kre*cre + kim*cim)/(cre*cre + cim*cim)
let bcore   = (kre*cim - kim*cre)/(cre*cre + cim*cim)
let rin_core_ohm = 1/gcore
let cin_core_ff  = 1e15*bcore/omega
print s11_db zre zim rin_core_ohm cin_core_ff
.endc
