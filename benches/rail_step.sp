* rail_step: RF steps to 0 dBm from standby, -30 dBm and -15 dBm, whole chain
* ==========================================================================
* rail_step.sp  rail peak on RF steps to 0 dBm
* ==========================================================================

.include ../cells/sagharvest.spice

* --------------------------------------------------------------------------
* Conditions
* --------------------------------------------------------------------------
.param irr      = 3
.param before   = -30
.param after    = 0
.param aon      = 0
.param tstep    = 0.5u
.param cstorage = 1f
.param frf      = 920e6
.param period   = {1/frf}
.param vbefore  = {aon*0.5*sqrt(8*100*1e-3*pwr(10, before/10))}
.param vafter   = {0.5*sqrt(8*100*1e-3*pwr(10, after/10))}
.param tramp    = {5*period}

* --------------------------------------------------------------------------
* Simulator
* --------------------------------------------------------------------------
* reltol is tightened because the NMOS body nodes of the control cells sit
* microvolts off vss, where Newton's test allows only vntol, while the 0 dBm
* edge drives them from the rail. At the default the ff run stopped with a
* time step too small (doc/notes/rail_step.md).
.option reltol=1e-4

* --------------------------------------------------------------------------
* Differential source, amplitude stepped at tstep, ramped over five cycles
* --------------------------------------------------------------------------
bsrcp  srcp 0  v = ({vbefore} + ({vafter} - {vbefore})*min(1, max(0, time-{tstep})/{tramp}))*min(1, time/{tramp})*sin(6.283185307*{frf}*time)
bsrcn  srcn 0  v = -({vbefore} + ({vafter} - {vbefore})*min(1, max(0, time-{tstep})/{tramp}))*min(1, time/{tramp})*sin(6.283185307*{frf}*time)
rsrcp  srcp mp 50
rsrcn  srcn mn 50

.include lmatch.inc
.include light.inc

* --------------------------------------------------------------------------
* Front end and storage
* --------------------------------------------------------------------------
xdut    rfp rfn vrail vsw pg 0 v1 v2 v3 nb1 nb2 nb3 nb4 pb1 pb2 pb3 pb4   sagharvest
cstore  vrail 0 {cstorage}
rstore  vrail 0 1meg
cmcu    vsw   0 1p
rmcu    vsw   0 1meg

* standby: light on, no RF, every photocell at its open-circuit voltage
.nodeset v(nb1)=0.2 v(nb2)=0.2 v(nb3)=0.2 v(nb4)=0.2
.nodeset v(pb1)=-0.15 v(pb2)=-0.15 v(pb3)=-0.15 v(pb4)=-0.15

.csparam period = {period}
.csparam tstep  = {tstep}

.control
set noaskquit
let tstepmax = period/64
* running worst over the cases, kept in shell variables across the plots
set peakmax = 0
set vdsmax = 0
set vgsmax = 0

* cases: start level (aon = 0 is standby), storage
foreach case 1 2 3 4
  if $case = 1
    alterparam aon = 0
    alterparam cstorage = 1f
  end
  if $case = 2
    alterparam aon = 1
    alterparam before = -30
    alterparam cstorage = 1f
  end
  if $case = 3
    alterparam aon = 1
    alterparam before = -15
    alterparam cstorage = 1f
  end
  if $case = 4
    alterparam aon = 0
    alterparam cstorage = 10p
  end
  reset
  let tstop = tstep + 1u
  tran $&tstepmax $&tstop 0 $&tstepmax
  meas tran peak max v(vrail)
  set peak$case = "$&peak"

  * The core is simulated extracted and flat, two levels below the bench, where
  * its inner nets keep only their extracted names (xs1_a).
  let vds_case = 0
  let vgs_case = 0
  let stress = abs(v(xdut.xcore.xs1_a) - 0)
  meas tran stress_max max stress
  if stress_max > vds_case
    let vds_case = stress_max
  end
  let stress = abs(v(v1) - v(xdut.xcore.xs1_a))
  meas tran stress_max max stress
  if stress_max > vds_case
    let vds_case = stress_max
  end
  let stress = abs(v(xdut.xcore.xs1_b) - 0)
  meas tran stress_max max stress
  if stress_max > vds_case
    let vds_case = stress_max
  end
  let stress = abs(v(v1) - v(xdut.xcore.xs1_b))
  meas tran stress_max max stress
  if stress_max > vds_case
    let vds_case = stress_max
  end
  let stress = abs(v(xdut.xcore.xs2_a) - v(v1))
  meas tran stress_max max stress
  if stress_max > vds_case
    let vds_case = stress_max
  end
  let stress = abs(v(v2) - v(xdut.xcore.xs2_a))
  meas tran stress_max max stress
  if stress_max > vds_case
    let vds_case = stress_max
  end
  let stress = abs(v(xdut.xcore.xs2_b) - v(v1))
  meas tran stress_max max stress
  if stress_max > vds_case
    let vds_case = stress_max
  end
  let stress = abs(v(v2) - v(xdut.xcore.xs2_b))
  meas tran stress_max max stress
  if stress_max > vds_case
    let vds_case = stress_max
  end
  let stress = abs(v(xdut.xcore.xs3_a) - v(v2))
  meas tran stress_max max stress
  if stress_max > vds_case
    let vds_case = stress_max
  end
  let stress = abs(v(v3) - v(xdut.xcore.xs3_a))
  meas tran stress_max max stress
  if stress_max > vds_case
    let vds_case = stress_max
  end
  let stress = abs(v(xdut.xcore.xs3_b) - v(v2))
  meas tran stress_max max stress
  if stress_max > vds_case
    let vds_case = stress_max
  end
  let stress = abs(v(v3) - v(xdut.xcore.xs3_b))
  meas tran stress_max max stress
  if stress_max > vds_case
    let vds_case = stress_max
  end
  let stress = abs(v(xdut.xcore.xs4_a) - v(v3))
  meas tran stress_max max stress
  if stress_max > vds_case
    let vds_case = stress_max
  end
  let stress = abs(v(vrail) - v(xdut.xcore.xs4_a))
  meas tran stress_max max stress
  if stress_max > vds_case
    let vds_case = stress_max
  end
  let stress = abs(v(xdut.xcore.xs4_b) - v(v3))
  meas tran stress_max max stress
  if stress_max > vds_case
    let vds_case = stress_max
  end
  let stress = abs(v(vrail) - v(xdut.xcore.xs4_b))
  meas tran stress_max max stress
  if stress_max > vds_case
    let vds_case = stress_max
  end
  let stress = abs(v(xdut.xcore.xs1_gn1) - 0)
  meas tran stress_max max stress
  if stress_max > vgs_case
    let vgs_case = stress_max
  end
  let stress = abs(v(xdut.xcore.xs1_gn2) - 0)
  meas tran stress_max max stress
  if stress_max > vgs_case
    let vgs_case = stress_max
  end
  let stress = abs(v(xdut.xcore.xs1_gp1) - v(v1))
  meas tran stress_max max stress
  if stress_max > vgs_case
    let vgs_case = stress_max
  end
  let stress = abs(v(xdut.xcore.xs1_gp2) - v(v1))
  meas tran stress_max max stress
  if stress_max > vgs_case
    let vgs_case = stress_max
  end
  let stress = abs(v(xdut.xcore.xs2_gn1) - v(v1))
  meas tran stress_max max stress
  if stress_max > vgs_case
    let vgs_case = stress_max
  end
  let stress = abs(v(xdut.xcore.xs2_gn2) - v(v1))
  meas tran stress_max max stress
  if stress_max > vgs_case
    let vgs_case = stress_max
  end
  let stress = abs(v(xdut.xcore.xs2_gp1) - v(v2))
  meas tran stress_max max stress
  if stress_max > vgs_case
    let vgs_case = stress_max
  end
  let stress = abs(v(xdut.xcore.xs2_gp2) - v(v2))
  meas tran stress_max max stress
  if stress_max > vgs_case
    let vgs_case = stress_max
  end
  let stress = abs(v(xdut.xcore.xs3_gn1) - v(v2))
  meas tran stress_max max stress
  if stress_max > vgs_case
    let vgs_case = stress_max
  end
  let stress = abs(v(xdut.xcore.xs3_gn2) - v(v2))
  meas tran stress_max max stress
  if stress_max > vgs_case
    let vgs_case = stress_max
  end
  let stress = abs(v(xdut.xcore.xs3_gp1) - v(v3))
  meas tran stress_max max stress
  if stress_max > vgs_case
    let vgs_case = stress_max
  end
  let stress = abs(v(xdut.xcore.xs3_gp2) - v(v3))
  meas tran stress_max max stress
  if stress_max > vgs_case
    let vgs_case = stress_max
  end
  let stress = abs(v(xdut.xcore.xs4_gn1) - v(v3))
  meas tran stress_max max stress
  if stress_max > vgs_case
    let vgs_case = stress_max
  end
  let stress = abs(v(xdut.xcore.xs4_gn2) - v(v3))
  meas tran stress_max max stress
  if stress_max > vgs_case
    let vgs_case = stress_max
  end
  let stress = abs(v(xdut.xcore.xs4_gp1) - v(vrail))
  meas tran stress_max max stress
  if stress_max > vgs_case
    let vgs_case = stress_max
  end
  let stress = abs(v(xdut.xcore.xs4_gp2) - v(vrail))
  meas tran stress_max max stress
  if stress_max > vgs_case
    let vgs_case = stress_max
  end
  if peak > $peakmax
    set peakmax = "$&peak"
  end
  if vds_case > $vdsmax
    set vdsmax = "$&vds_case"
  end
  if vgs_case > $vgsmax
    set vgsmax = "$&vgs_case"
  end
end
let vrail_peak_v = $peakmax
let max_vds_v    = $vdsmax
let max_vgs_v    = $vgsmax
let peak_off_v   = $peak1
let peak_m30_v   = $peak2
let peak_m15_v   = $peak3
let peak_store_v = $peak4
print vrail_peak_v peak_off_v peak_m30_v peak_m15_v peak_store_v max_vds_v max_vgs_v
.endc
