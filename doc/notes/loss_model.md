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

The model bench (`signoff sim signoff/sagharvest.toml model --corner C`, extracted core, 200 kOhm,
1 W/m²) gave the figures below. The transistor figure is the project's steady-state run of the same
netlist inside the bench.

| Corner | Model PCE | Transistor PCE | Error | Model rail |
|---|---|---|---|---|
| tt | 38.726% | 38.253% | 0.47 pp | 1.565 V |
| ss | 41.829% | 40.298% | 1.53 pp | 1.627 V |
| ff | 30.650% | 29.964% | 0.69 pp | 1.392 V |

At -15 dBm and tt the conduction loss is 29.7% of the available power, the inductor 26.7%, the
parasitics 2.2%, the mismatch 2.6%, and reverse leakage and the bias path under 0.1% each. At ff
and 70 C the photocells give only 57 and 39 mV, so the conduction loss rises to 34.0%.
