* ==========================================================================
* controls.inc  rail-management blocks, wired as in sagharvest
* ==========================================================================

.subckt controls vrail vsw vref ref_ok pg
xref      vrail 0 vref nbias ref_ok                 ref_beta
xdivider  vrail 0 t_lim t_on t_off                  divider
xlimiter  vrail 0 vref t_lim nbias ref_ok           limiter
xpgcomp   vrail 0 vref t_on t_off nbias ref_ok pg   pgcomp
xloadsw   vrail 0 pg vsw                            loadsw

* estimated wire loads of sagharvest
cwire_vref    vref    0  5f
cwire_nbias   nbias   0  5f
cwire_ref_ok  ref_ok  0  3f
cwire_t_lim   t_lim   0  3f
cwire_t_on    t_on    0  3f
cwire_t_off   t_off   0  3f
cwire_pg      pg      0  3f
.ends controls
