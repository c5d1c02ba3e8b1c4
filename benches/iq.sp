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

* --------------------------------------------------------------------------
* Rail from {vdd}, 1 us edge, through 10 ohm
* --------------------------------------------------------------------------
vsupply   supply 0 pwl(0 0 1u {vdd})
rsupply   supply vrail 10

* --------------------------------------------------------------------------
* Blocks, wired as in the whole front end
* --------------------------------------------------------------------------
xref      vrail 0 vref nbias ref_ok                 ref_beta
xdivider  vrail 0 t_lim t_on t_off                  divider
xlimiter  vrail 0 vref t_lim nbias ref_ok           limiter
xpgcomp   vrail 0 vref t_on t_off nbias ref_ok pg   pgcomp
xloadsw   vrail 0 pg vsw                            loadsw
cwire_vref    vref    0  5f
cwire_nbias   nbias   0  5f
cwire_ref_ok  ref_ok  0  3f
cwire_t_lim   t_lim   0  3f
cwire_t_on    t_on    0  3f
cwire_t_off   t_off   0  3f
cwire_pg      pg      0  3f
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
