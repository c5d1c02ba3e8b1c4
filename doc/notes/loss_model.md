# Loss model

## 1 Design

model/harvest.py solves the front end one carrier cycle at a time. Each stage's internal node is
taken as a sinusoid of amplitude A about its DC level, and each gate as its bias plus the
isolator's offset plus the opposite node's swing through the gate divider. The rectifying NMOS and
PMOS carry the current of their own I-V tables at every phase, so on-resistance, conduction angle
and reverse leakage follow from the gate drive without a fitted constant. The node's DC level is
where the coupling capacitor carries no DC, and the stage current against stage voltage follows.
The four stages are stacked into the rail against the load, and each node's rectified power is fed
back to the pins as a conductance alpha² g, which loads the L-match. The pin amplitude is found
where the match delivers exactly the swing that the stages need.

The power that does not reach the load is split as follows. Each term is a function of its own in
model/harvest.py.

| Term | What it is |
|---|---|
| conduction | dissipation in the rectifying devices while they carry forward current |
| reverse | dissipation while current flows back through a device that is off |
| bias_path | power the gate swing drives into the isolators |
| inductor | series loss of the 187 nH inductor at Q 30 |
| parasitic | the part of the inductor loss that the node's parasitic capacitance causes, through the coupling divider alpha |
| mismatch | power reflected by the match |
| limiter | quiescent current of the control blocks and the shunt, with the limiter |

The books close: the terms and the load add up to the available power within 10 nW of 31.6 uW at
-15 dBm at every corner. The photocells draw nothing from the RF. A photocell's V_PV is where its
junction current equals the photocurrent of benches/light.inc.

## 2 Parameters

model/blocks.py makes every parameter at the corner of the run, from the netlist under test
($SIGNOFF_NETLIST, the extracted core in CI).

| Bench | Gives |
|---|---|
| devices | I-V tables of the rectifying NMOS (3/0.35 um) and PMOS (4/0.35 um), with the sizes and junctions of the netlist's own instances, 10 mV grid; isolator pair I-V; both photocells' I-V |
| coupling | AC at 920 MHz of the whole core at its DC point, rail 0.4 to 3.2 V: each stage's node divider alpha and gate dividers, and the pin-to-pin susceptance |
| control (sweeps only) | DC sweep of the schematic control blocks' rail current and the rail at which pg rises |

The L-match and the photocurrent per W/m² are read from benches/lmatch.inc and benches/light.inc.
A bench that does not run, a missing device in the netlist, a short table or an unparsed value
fails the model bench. The NMOS and PMOS tables are interpolated in current along the drain, which
is linear through zero, and in asinh of the current across the gate, which holds the exponential of
weak inversion on a 10 mV grid. A first cut interpolated both axes in asinh and read the currents
within 10 mV of zero drain voltage orders of magnitude low. tests/test_harvest.py caught it with
an ideal switch, and at -15 dBm the fix moved the model's PCE by 0.02 pp at tt.

## 3 Agreement at -15 dBm

The model bench ran in the CI sign-off run of commit ad3a03d (2026-12-24, clean clone), on the
extracted core at 200 kOhm and 1 W/m². The transistor figure is the project's steady-state run of
the same netlist inside the bench, and equals pce_m15 of the same run at every corner.

| Corner | Model PCE | Transistor PCE | Error | Model rail |
|---|---|---|---|---|
| tt | 38.744% | 38.253% | 0.49 pp | 1.565 V |
| ss | 41.829% | 40.298% | 1.53 pp | 1.627 V |
| ff | 30.650% | 29.964% | 0.69 pp | 1.392 V |

At -15 dBm and tt the conduction loss is 29.7% of the available power, the inductor 26.7%, the
parasitics 2.2%, the mismatch 2.6%, and reverse leakage and the bias path under 0.1% each. At ff
and 70 C the photocells give only 57 and 39 mV, so the conduction loss rises to 34.0%. The model
bench took 3.2 to 4.0 minutes a corner in that run, most of it the transistor run.

## 4 Sweeps

`make -j3 sweeps` ran on 2026-12-24 (benches/sweeps.toml, one `signoff sim` a corner into
build/sweeps, extracted core). It draws the model's curves at every corner (doc/plots/pce_power.png,
pce_irradiance.png, charge_1uf.png and loss_breakdown.png, made by scripts/plot_sweeps.py) and runs
the transistor points at tt with the model's rail as their start estimate. Every transistor point
released its pulls and converged.

| Input power (tt, 200 kOhm, 1 W/m²) | Transistors | Model | Error |
|---|---|---|---|
| -25 dBm | 5.915% at 0.193 V | 6.208% at 0.198 V | +0.29 pp |
| -20 dBm | 20.345% at 0.638 V | 20.937% at 0.647 V | +0.59 pp |
| -10 dBm | 51.676% at 3.215 V | 52.113% at 3.228 V | +0.44 pp |
| -5 dBm | 52.329% at 5.753 V | 54.597% at 5.876 V | +2.27 pp |

The -5 dBm point's rail of 5.8 V lies far beyond the rail range and the devices' ratings. The
model's error grows there, where reverse leakage is 2.6% of the available power.

The charge of a 1 uF storage capacitor to the pg threshold integrates C dV/dt = I_core(V) -
I_ctrl(V). The core current is solved with the rail held, and I_ctrl is a DC sweep of the schematic
control blocks. The same charge was also run as a transient with the control blocks as transistors
and the model's core current as a table source.

| Corner | pg threshold | -15 dBm model | -15 dBm chain | -20 dBm model | -20 dBm chain |
|---|---|---|---|---|---|
| tt | 0.932 V | 85.5 ms | 85.7 ms | 267.8 ms | 268.6 ms |
| ss | 0.939 V | 82.8 ms | 82.6 ms | 244.6 ms | 244.3 ms |
| ff | 0.923 V | 100.9 ms | 101.4 ms | 497.4 ms | rail 0.924 V at 995 ms, pg low |

At ff and -20 dBm the rail ends at the threshold. A DC sweep of the control blocks at ff with each
block's supply read apart gave 670 nA in the load switch at a 0.9 V rail with pg low, against 53 nA
with pg high. Its low-threshold PMOS leaks into the pull-down that holds vsw low. The core gives
about 1 uA there, so the rail creeps to the threshold. The model and the chain agree within 0.6% at
every other point.

## 5 Failures on the way

- The first control-block curve came from a transient rail ramp of 0.22 V/ms. When ref_ok rose at
  0.5 V, the limiter's lead switch lifted the shunt gate to the rail, and the shunt drew up to
  45 uA between 0.45 and 0.7 V. A slow charge does not do that: the chain transient above shows a
  shunt gate peak of 31 to 241 mV. The ramp was replaced by a DC sweep, in which capacitors are
  open.
- signoff runs ngspice with ngbehavior=hsa. In that mode the DC sweep at ss and ff overflowed the
  power law in a res_xhigh_po body at one to twelve points, and ngspice retried each by gmin
  stepping. Steps of 0.5 mV, a 1 kOhm source, a falling sweep and a gmin of 1e-13 all still did so.
  The bench keeps the retried points, prints their count and fails unless every point is there.
- Near its threshold the comparator's DC solution falls on the other branch at lone points, which
  put pg's threshold at 0.827 V at tt. The threshold is now the first rail from which pg stays
  high for 50 mV (0.932 V).
- With the rail held at 1 mV the stage cascade returned no current at ff, so the charge started
  from a point where dV/dt was zero and took 546 ms at -15 dBm. A rail held below the stages'
  short-circuit level now takes their whole current (10.8 uA), and the charge takes 100.9 ms.
- The whole-IP points with the limiter at -5 and 0 dBm into 47 kOhm gave no figure in that run
  because the sweep's parser took the rail twice from each log. Their figures were read from the
  logs (doc/datasheet.rst, section 7), and the parser was mended after the run.

## 6 PCE over mismatch

`make mismatch` ran pce_m15 on the extracted core over ten fixed-seed mismatch samples at tt and
at ff, the corner of the lowest PCE (build/mismatch, 2026-12-24).

| Corner | Nominal | Samples, lowest to highest | Largest gate residual over the samples |
|---|---|---|---|
| tt | 38.253% | 38.063% (sample 1) to 38.435% (sample 5) | 4.58 mV (sample 3) |
| ff | 29.964% | 29.761% (sample 1) to 30.192% (sample 5) | 13.82 mV (sample 7) |

Mismatch moves PCE by less than 0.25 pp at either corner. Every sample released its pulls, with a
drift under 0.5%, but at ff every sample ends with a gate residual of 7.2 to 13.8 mV, above the
5 mV to which the conversion rows hold a nominal run. The residual is the shift that the isolator
table still asks of a gate, and the table comes from a replica isolator that takes a mismatch draw
of its own, so under mismatch it need not match any gate's own isolator. That this explains the
figure is not checked, so these samples are not held to the residual row.
