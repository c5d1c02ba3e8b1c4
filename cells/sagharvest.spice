* ==========================================================================
* sagharvest.spice  whole harvesting front end, wiring only
* ==========================================================================

.include rect_stage.spice
.include isolator.spice
.include pv_bias.spice
.include rect_core.spice
.include ref_beta.spice
.include divider.spice
.include limiter.spice
.include clamp_detect.spice
.include pgcomp.spice
.include loadsw.spice

.subckt sagharvest rfp rfn vrail vsw pg vss v1 v2 v3 nb1 nb2 nb3 nb4 pb1 pb2 pb3 pb4

* --------------------------------------------------------------------------
* Rectifier core
* --------------------------------------------------------------------------
xcore     rfp rfn vss vrail v1 v2 v3 nb1 nb2 nb3 nb4 pb1 pb2 pb3 pb4   rect_core

* --------------------------------------------------------------------------
* Rail management
* --------------------------------------------------------------------------
xref      vrail vss vref nbias ref_ok                 ref_beta
xdivider  vrail vss t_lim t_on t_off                  divider
xlimiter  vrail vss vref t_lim nbias ref_ok           limiter
xpgcomp   vrail vss vref t_on t_off nbias ref_ok pg   pgcomp
xloadsw   vrail vss pg vsw                            loadsw

* --------------------------------------------------------------------------
* Estimated wire loads
* --------------------------------------------------------------------------
cwire_vref    vref    vss  5f
cwire_nbias   nbias   vss  5f
cwire_ref_ok  ref_ok  vss  3f
cwire_t_lim   t_lim   vss  3f
cwire_t_on    t_on    vss  3f
cwire_t_off   t_off   vss  3f
cwire_pg      pg      vss  3f
.ends sagharvest
