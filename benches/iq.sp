* iq: quiescent current of the rail-management blocks at {vdd}, no rectifier
* ==========================================================================
* iq.sp  quiescent current of the control blocks
* ==========================================================================

.include ../cells/ref_beta.spice
.include ../cells/divider.spice
.include ../cells/limiter.spice
.include ../cells/clamp_detect.spice
.include ../cells/pgcomp.spice
.include ../cells/loadsw.spice
.include controls.inc

* --------------------------------------------------------------------------
* Rail from {vdd}, 1 us edge, through 10 ohm
* --------------------------------------------------------------------------
vsupply   supply 0 pwl(0 0 1u {vdd})
rsupply   supply vrail 10

* --------------------------------------------------------------------------
* Blocks, wired as in the whole front end
* --------------------------------------------------------------------------
xcontrols vrail vsw vref ref_ok pg                controls
cwire_vsw     vsw     0  1p

.control
set noaskquit
tran 100n 300u
meas tran iq_avg avg i(vsupply) from=250u to=300u
meas tran pg_v   avg v(pg)      from=250u to=300u
meas tran vref_v avg v(vref)    from=250u to=300u
let iq_na = -1e9*iq_avg
print iq_na
.endc
