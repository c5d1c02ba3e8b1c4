* ==========================================================================
* rfsource.inc  differential 920 MHz source, 100 ohm
* ==========================================================================

.param frf     = 920e6
.param period  = {1/frf}
.param pav     = {1e-3*pwr(10, pdbm/10)}
.param vocpk   = {sqrt(8*100*pav)}
.param tramp   = {5*period}

* --------------------------------------------------------------------------
* Two 50 ohm legs, sine ramped in over five cycles
* --------------------------------------------------------------------------
bsrcp  srcp 0  v = {0.5*vocpk}*sin(6.283185307*{frf}*(time-{ton}))*min(1, max(0, time-{ton})/{tramp})
bsrcn  srcn 0  v = {-0.5*vocpk}*sin(6.283185307*{frf}*(time-{ton}))*min(1, max(0, time-{ton})/{tramp})
rsrcp  srcp mp 50
rsrcn  srcn mn 50
