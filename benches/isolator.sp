* isolator: gate DC offset from its bias node under RF, cycle-averaged I-V
* ==========================================================================
* isolator.sp  rectifier gate isolator, offset, time constant, leakage
* ==========================================================================

.include ../cells/isolator.spice

* The default 1 pS that ngspice puts across every junction would draw picoamperes from
* nodes that are held by picoamperes, so it is lowered to below the kit's own junction leakage.
.option gmin=1e-15

* --------------------------------------------------------------------------
* Drive, shared by every copy
* --------------------------------------------------------------------------
* The isolator is quasi-static at 920 MHz (its channel current is picoamperes to nanoamperes),
* so the cycle average of its current is taken from a DC sweep over the carrier phase. A
* transient would have to resolve picoamperes under microamperes of Cg current.
vphase    phase   0  0
voffset   offset  0  0
vswing    swing   0  0

* --------------------------------------------------------------------------
* One gate node a bias level, -0.3 V to 2.1 V
* --------------------------------------------------------------------------
* Only the PMOS-gate bias nodes of stage 1 go below vss, to -0.2 V at 27 C and -0.3 V at 0 C,
* so leak_pa is the worst from -0.2 V up and leak_low_pa is taken at -0.3 V.
* Each gate has the smallest NMOS gate load and Cg of the stage (25 fF), which gives the
* shortest time constant. The bias node is held by a source, as the photocell's 0.6 pF hold
* capacitor holds it at the carrier; the average current of that source is the leakage.

* bias level -0.3 V
vlevel0   bias0   0         -0.3
bdrive0   drive0  0         v = v(bias0) + v(offset) + v(swing)*sin(v(phase))
vmeter0   drive0  gate0   dc 0 ac 1
xcg0      stage0  gate0   sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
rstage0   stage0  0         1k
xgate0    0  gate0  0  0    sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwire_gate0 gate0 0         1f
xiso0     gate0   bias0   0  isolator

* bias level -0.2 V
vlevel1   bias1   0         -0.2
bdrive1   drive1  0         v = v(bias1) + v(offset) + v(swing)*sin(v(phase))
vmeter1   drive1  gate1   dc 0 ac 1
xcg1      stage1  gate1   sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
rstage1   stage1  0         1k
xgate1    0  gate1  0  0    sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwire_gate1 gate1 0         1f
xiso1     gate1   bias1   0  isolator

* bias level +0.0 V
vlevel2   bias2   0         0.0
bdrive2   drive2  0         v = v(bias2) + v(offset) + v(swing)*sin(v(phase))
vmeter2   drive2  gate2   dc 0 ac 1
xcg2      stage2  gate2   sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
rstage2   stage2  0         1k
xgate2    0  gate2  0  0    sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwire_gate2 gate2 0         1f
xiso2     gate2   bias2   0  isolator

* bias level +0.3 V
vlevel3   bias3   0         0.3
bdrive3   drive3  0         v = v(bias3) + v(offset) + v(swing)*sin(v(phase))
vmeter3   drive3  gate3   dc 0 ac 1
xcg3      stage3  gate3   sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
rstage3   stage3  0         1k
xgate3    0  gate3  0  0    sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwire_gate3 gate3 0         1f
xiso3     gate3   bias3   0  isolator

* bias level +0.6 V
vlevel4   bias4   0         0.6
bdrive4   drive4  0         v = v(bias4) + v(offset) + v(swing)*sin(v(phase))
vmeter4   drive4  gate4   dc 0 ac 1
xcg4      stage4  gate4   sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
rstage4   stage4  0         1k
xgate4    0  gate4  0  0    sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwire_gate4 gate4 0         1f
xiso4     gate4   bias4   0  isolator

* bias level +0.9 V
vlevel5   bias5   0         0.9
bdrive5   drive5  0         v = v(bias5) + v(offset) + v(swing)*sin(v(phase))
vmeter5   drive5  gate5   dc 0 ac 1
xcg5      stage5  gate5   sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
rstage5   stage5  0         1k
xgate5    0  gate5  0  0    sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwire_gate5 gate5 0         1f
xiso5     gate5   bias5   0  isolator

* bias level +1.2 V
vlevel6   bias6   0         1.2
bdrive6   drive6  0         v = v(bias6) + v(offset) + v(swing)*sin(v(phase))
vmeter6   drive6  gate6   dc 0 ac 1
xcg6      stage6  gate6   sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
rstage6   stage6  0         1k
xgate6    0  gate6  0  0    sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwire_gate6 gate6 0         1f
xiso6     gate6   bias6   0  isolator

* bias level +1.5 V
vlevel7   bias7   0         1.5
bdrive7   drive7  0         v = v(bias7) + v(offset) + v(swing)*sin(v(phase))
vmeter7   drive7  gate7   dc 0 ac 1
xcg7      stage7  gate7   sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
rstage7   stage7  0         1k
xgate7    0  gate7  0  0    sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwire_gate7 gate7 0         1f
xiso7     gate7   bias7   0  isolator

* bias level +1.8 V
vlevel8   bias8   0         1.8
bdrive8   drive8  0         v = v(bias8) + v(offset) + v(swing)*sin(v(phase))
vmeter8   drive8  gate8   dc 0 ac 1
xcg8      stage8  gate8   sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
rstage8   stage8  0         1k
xgate8    0  gate8  0  0    sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwire_gate8 gate8 0         1f
xiso8     gate8   bias8   0  isolator

* bias level +2.1 V
vlevel9   bias9   0         2.1
bdrive9   drive9  0         v = v(bias9) + v(offset) + v(swing)*sin(v(phase))
vmeter9   drive9  gate9   dc 0 ac 1
xcg9      stage9  gate9   sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
rstage9   stage9  0         1k
xgate9    0  gate9  0  0    sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwire_gate9 gate9 0         1f
xiso9     gate9   bias9   0  isolator

.control

* --------------------------------------------------------------------------
* Cycle-averaged gate current against offset, at both swings
* --------------------------------------------------------------------------
* swing 0.15 V is the -15 dBm gate swing, 0.35 V the -5 dBm one
foreach amplitude 0.15 0.35
  alter vswing dc = $amplitude
  dc vphase 0 6.2831853 0.09817477 voffset -0.15 0.15 0.005

  * 65 phases a block; the last repeats 2 pi and is left out of the mean
  let phases  = length(v(phase)) / 61
  let worst   = 0
  let found   = 1
  let leak    = 0
  let leaklow = 0
  let stiffness = vector(10)
  foreach k 0 1 2 3 4 5 6 7 8 9
    let current = i(vmeter$k)
    let supply  = -i(vlevel$k)
    let previous = 0
    let previoussupply = 0
    let x0 = 1
    let j = 0
    while j < 61
      let first   = j*phases
      let last    = first + phases - 2
      let part    = current[first,last]
      let average = mean(part)
      let partsupply = supply[first,last]
      let averagesupply = mean(partsupply)
      if j > 0
        if previous < 0
          if average >= 0
            let step = 0.005
            let x = -0.15 + (j - 1)*0.005
            let x0 = x - previous*step/(average - previous)
            let fraction = (x0 - x)/step
            let bleed = previoussupply + fraction*(averagesupply - previoussupply)
            let stiffness[$k] = (average - previous)/step
            if abs(x0) > abs(worst)
              let worst = x0
            end
            if $k = 0
              let leaklow = bleed
            else
              if abs(bleed) > abs(leak)
                let leak = bleed
              end
            end
          end
        end
      end
      let previous = average
      let previoussupply = averagesupply
      let j = j + 1
    end
    if x0 = 1
      let found = 0
      echo "isolator: no zero of the gate current within 150 mV at copy $k, swing $amplitude V"
    end
  end
end

* --------------------------------------------------------------------------
* Gate-node capacitance and conductance at zero offset, no swing
* --------------------------------------------------------------------------
alter vswing dc = 0
alter voffset dc = 0
alter vphase dc = 0
ac lin 1 1meg 1meg
let omega = 2*3.14159265*1e6
let taus = vector(10)
let resistances = vector(10)
let capacitances = vector(10)
foreach k 0 1 2 3 4 5 6 7 8 9
  let admittance = i(vmeter$k)
  let resistances[$k] = 1/abs(real(admittance))
  let capacitances[$k] = abs(imag(admittance))/omega
  let taus[$k] = resistances[$k]*capacitances[$k]
end

* --------------------------------------------------------------------------
* Figures
* --------------------------------------------------------------------------
if dc1.found*dc2.found = 1
  let offset_m15_mv = 1000*dc1.worst
  let offset_m5_mv  = 1000*dc2.worst
  let offset_worst_mv = offset_m15_mv
  if abs(offset_m5_mv) > abs(offset_m15_mv)
    let offset_worst_mv = offset_m5_mv
  end
  let offset_max_mv = abs(offset_worst_mv)
  print offset_m15_mv offset_m5_mv offset_worst_mv offset_max_mv
  let leak_pa = 1e12*abs(dc1.leak)
  if abs(dc2.leak) > abs(dc1.leak)
    let leak_pa = 1e12*abs(dc2.leak)
  end
  let leak_low_pa = 1e12*abs(dc1.leaklow)
  if abs(dc2.leaklow) > abs(dc1.leaklow)
    let leak_low_pa = 1e12*abs(dc2.leaklow)
  end
  print leak_pa leak_low_pa
  let tau_rf_m5_ns = 1e9*vecmin(capacitances/abs(dc2.stiffness))
  print tau_rf_m5_ns
end
let r0_min_mohm = 1e-6*vecmin(resistances)
let r0_max_mohm = 1e-6*vecmax(resistances)
let cgate_ff    = 1e15*vecmax(capacitances)
let tau_ns      = 1e9*vecmin(taus)
print r0_min_mohm r0_max_mohm cgate_ff tau_ns
.endc

.end
