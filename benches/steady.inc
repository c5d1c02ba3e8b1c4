* ==========================================================================
* steady.inc  steady state of the core, settling and figures
* ==========================================================================

* The photocells and gates settle over milliseconds, so each is held at its
* estimate by a bench-only pull while the rail and stage nodes settle, and
* moved to its isolator equilibrium pass by pass. Held gates keep the Cg drag
* of the start state off them. The pulls open trelease before the measured
* window, which starts no earlier than tsettle into the run.

.param vest       = {vguess}
.param gate_start = 0
.param tsettle    = 2u
.param trelease   = 0.2u
.param ncycles    = 200
.param passes_max = 30

.csparam period     = {period}
.csparam rload      = {rload}
.csparam pav        = {pav}
.csparam tsettle    = {tsettle}
.csparam trelease   = {trelease}
.csparam ncycles    = {ncycles}
.csparam passes_max = {passes_max}
.csparam gate_start = {gate_start}

* --------------------------------------------------------------------------
* Start state
* --------------------------------------------------------------------------
.nodeset v(nb1)=0.2 v(nb2)=0.2 v(nb3)=0.2 v(nb4)=0.2
.nodeset v(pb1)=-0.15 v(pb2)=-0.15 v(pb3)=-0.15 v(pb4)=-0.15

.ic v(vrail)={vest} v(v1)={0.25*vest} v(v2)={0.5*vest} v(v3)={0.75*vest}
.ic v(xdut.xs1.a)={0.125*vest} v(xdut.xs1.b)={0.125*vest} v(xdut.xs2.a)={0.375*vest} v(xdut.xs2.b)={0.375*vest}
.ic v(xdut.xs3.a)={0.625*vest} v(xdut.xs3.b)={0.625*vest} v(xdut.xs4.a)={0.875*vest} v(xdut.xs4.b)={0.875*vest}

* --------------------------------------------------------------------------
* Bench-only pulls
* --------------------------------------------------------------------------
* Each pull holds node at ref plus its offset source. It is open (1e15 Ohm)
* until the transient. delta is node minus ref, the waveform that is read.
* The inductor keeps the pull off the carrier: a plain 100 kOhm on a gate
* changed its swing enough that the gate jumped 9 mV when it was released.
.subckt pull node ref lpull=1m
etarget target 0      ref  0    1
voffset hold   target dc   0
lpull   hold   choke  {lpull}
rpull   node   choke  1e15
edelta  delta  0      node ref  1
.ends pull

* photocell bias nodes against their references
xholdn1  nb1   0      pull lpull=1u
xholdn2  nb2   v1     pull lpull=1u
xholdn3  nb3   v2     pull lpull=1u
xholdn4  nb4   v3     pull lpull=1u
xholdp1  pb1   v1     pull lpull=1u
xholdp2  pb2   v2     pull lpull=1u
xholdp3  pb3   v3     pull lpull=1u
xholdp4  pb4   vrail  pull lpull=1u

* gates against their bias nodes
xholds1gn1 xdut.xs1.gn1 nb1 pull
xholds1gn2 xdut.xs1.gn2 nb1 pull
xholds1gp1 xdut.xs1.gp1 pb1 pull
xholds1gp2 xdut.xs1.gp2 pb1 pull
xholds2gn1 xdut.xs2.gn1 nb2 pull
xholds2gn2 xdut.xs2.gn2 nb2 pull
xholds2gp1 xdut.xs2.gp1 pb2 pull
xholds2gp2 xdut.xs2.gp2 pb2 pull
xholds3gn1 xdut.xs3.gn1 nb3 pull
xholds3gn2 xdut.xs3.gn2 nb3 pull
xholds3gp1 xdut.xs3.gp1 pb3 pull
xholds3gp2 xdut.xs3.gp2 pb3 pull
xholds4gn1 xdut.xs4.gn1 nb4 pull
xholds4gn2 xdut.xs4.gn2 nb4 pull
xholds4gp1 xdut.xs4.gp1 pb4 pull
xholds4gp2 xdut.xs4.gp2 pb4 pull

* --------------------------------------------------------------------------
* Isolator I-V table
* --------------------------------------------------------------------------
* A replica with its bias terminal at 0 V. Its nwell sits on the bias
* terminal, so the same curve holds at every bias level.
xtable  table_gate table_bias 0 isolator
vtable  table_gate 0 0
vtbias  table_bias 0 0

* A free gate carries only picoamperes of isolator current. At the default
* reltol each Newton solve leaves enough charge error on it that a free gate
* walked 15 to 50 mV/us, faster at finer time steps.
.option interp reltol=1e-5

.control
set noaskquit
set cells = ( n1 n2 n3 n4 p1 p2 p3 p4 )
set gates = ( s1gn1 s1gn2 s1gp1 s1gp2 s2gn1 s2gn2 s2gp1 s2gp2 s3gn1 s3gn2 s3gp1 s3gp2 s4gn1 s4gn2 s4gp1 s4gp2 )

* made before any analysis, so every plot sees them
let tstep      = period/64
let tfirst     = 1u
let tpass      = 0.1u
let tlimit     = tfirst + passes_max*tpass + trelease + (ncycles + 1)*period
let vpv        = 0*vector(8)
let offset     = 0*vector(16)
let shifts     = 0*vector(16)
let from       = -0.8
let spacing    = 0.002
let pass       = 0
let released   = 0
let tnext      = tfirst
let topen      = 0
let count      = 0
let rail_last  = 0

* --------------------------------------------------------------------------
* Open-circuit photocells, RF off, pulls open
* --------------------------------------------------------------------------
op
let index = 0
foreach cell $cells
  let vpv[index] = v(xhold{$cell}.delta)
  let value = vpv[index]
  alter v.xhold{$cell}.voffset dc = $&value
  alter r.xhold{$cell}.rpull = 10k
  let index = index + 1
end

let index = 0
foreach gate $gates
  let offset[index] = gate_start
  let value = offset[index]
  alter v.xhold{$gate}.voffset dc = $&value
  alter r.xhold{$gate}.rpull = 100k
  let index = index + 1
end

dc vtable $&from 0.8 $&spacing
let isotable = -i(vtable)
let count = length(isotable) - 2
set tableplot = $curplot

* --------------------------------------------------------------------------
* Passes: move each held gate to where its isolator carries no DC
* --------------------------------------------------------------------------
* The shift that nulls the cycle-averaged table current over the last
* carrier cycle is found by Newton steps, and each gate moves by half of it,
* because a full move overshoots as a gate's own level reshapes its swing.
* The pulls open once every shift is under 2 mV, the rail has moved less
* than 0.03% over the pass and the run is within trelease of tsettle. The
* evaluation at the end of the run is the final residual.
stop when time > $&tnext
tran $&tstep $&tlimit 0 $&tstep
set steadyplot = $curplot

while 1
  let gate_residual = 0
  set worst = none
  let last = length(time) - 1
  let tnow = time[last]
  let index = 0
  foreach gate $gates
    let cycle = v(xhold{$gate}.delta)[last - 63, last]
    let shift = 0
    let newton = 0
    while newton < 6
      let current = 0
      let slope = 0
      let sample = 0
      repeat 64
        let place = (cycle[sample] + shift - from)/spacing
        let point = floor(place)
        if point < 0
          let point = 0
        end
        if point > count
          let point = count
        end
        let low = {$tableplot}.isotable[point]
        let high = {$tableplot}.isotable[point + 1]
        let current = current + low + (place - point)*(high - low)
        let slope = slope + (high - low)/spacing
        let sample = sample + 1
      end
      let step = -current/slope
      if abs(step) > 0.1
        let step = 0.1*step/abs(step)
      end
      let shift = shift + step
      let newton = newton + 1
      if abs(step) < 20u
        break
      end
    end
    let shifts[index] = shift
    if abs(shift) > gate_residual
      let gate_residual = abs(shift)
      set worst = $gate
    end
    let index = index + 1
  end

  let tcycles = tnow - 10*period
  meas tran rail_now avg v(vrail) from=$&tcycles
  let rail_move = abs(rail_now - rail_last)
  let rail_last = rail_now
  echo "pass $&pass largest gate shift $&gate_residual V at $worst, rail $&rail_now V"
  if released
    break
  end

  if gate_residual < 2m & rail_move < 3e-4*rail_now & tnow > tsettle - trelease
    foreach pulled $cells $gates
      alter r.xhold{$pulled}.rpull = 1e15
    end
    let released = 1
    let topen = tnow
    let tnext = topen + trelease + ncycles*period
  else
    if pass >= passes_max
      break
    end
    let index = 0
    foreach gate $gates
      let offset[index] = offset[index] + 0.5*shifts[index]
      let value = offset[index]
      alter v.xhold{$gate}.voffset dc = $&value
      let index = index + 1
    end
    let pass = pass + 1
    let tnext = tnext + tpass
  end
  delete all
  stop when time > $&tnext
  resume
end

* --------------------------------------------------------------------------
* Residuals: gates by the table, photocells against open circuit
* --------------------------------------------------------------------------
let index = 0
foreach gate $gates
  let value = offset[index]
  let moved = shifts[index]
  echo "gate $gate offset $&value shift $&moved"
  let index = index + 1
end

let steady_passes = pass
let gate_residual_mv = 1000*gate_residual
let bias_residual_mv = gate_residual_mv
if released
  let tmeasure = topen + trelease
  let pv_residual_mv = 0
  let index = 0
  foreach cell $cells
    meas tran cell_avg avg v(xhold{$cell}.delta) from=$&tmeasure to=$&tnext
    if 1000*abs(cell_avg - vpv[index]) > pv_residual_mv
      let pv_residual_mv = 1000*abs(cell_avg - vpv[index])
    end
    let index = index + 1
  end
  if pv_residual_mv > bias_residual_mv
    let bias_residual_mv = pv_residual_mv
  end
  let release_us = 1e6*topen
  print release_us pv_residual_mv
end
print steady_passes bias_residual_mv gate_residual_mv

* --------------------------------------------------------------------------
* Figures, only from a released run
* --------------------------------------------------------------------------
if released
  let tdrift0 = tmeasure - 1u - 10*period
  let tdrift1 = tmeasure - 1u
  let tdrift2 = tmeasure - 10*period
  meas tran drift_start avg v(vrail) from=$&tdrift0 to=$&tdrift1
  meas tran drift_end   avg v(vrail) from=$&tdrift2 to=$&tmeasure
  meas tran vrail_v     avg v(vrail) from=$&tmeasure to=$&tnext
  meas tran vrail_max_v max v(vrail) from=$&tmeasure to=$&tnext
  let vsquare = v(vrail)*v(vrail)
  meas tran vsquare_avg avg vsquare from=$&tmeasure to=$&tnext
  let pce_pct   = 100*vsquare_avg/rload/pav
  let drift_pct = 100*abs(drift_end - drift_start)/drift_end
  print pce_pct vrail_v vrail_max_v drift_pct
else
  echo "steady state not reached in $&pass passes"
end
.endc
