# Steady-state procedure

## 1 Design

benches/steady.inc brings the core to its periodic steady state in a few microseconds of
simulation, although its photocells and gates settle over milliseconds in the circuit. Each of the
sixteen gates and eight photocell bias nodes carries a bench-only pull: a source that follows the
node's reference (the gate's bias node, or the photocell's reference node) plus an offset, in series
with an inductor and a resistor. The pulls hold the slow nodes while the rail and the stage nodes
settle, and are opened before the measured window.

The procedure runs as follows.

1. An operating point with the RF off and the pulls open gives each photocell's open-circuit
   voltage, which becomes the offset of its pull. In steady state the isolators carry no DC, so a
   photocell rests at exactly that voltage.
2. A DC sweep of a replica isolator gives its gate current against the gate-to-bias voltage.
3. The transient starts from the bench's rail estimate with the pulls closed (10 kOhm on the
   photocells, 100 kOhm and 1 mH on the gates). After 1 us and then every 0.1 us it pauses, and for
   each gate finds by Newton steps the shift that nulls the cycle-averaged table current over the
   last carrier cycle. Each gate's offset moves by its shift.
4. The pulls open once every shift is under 2 mV, the rail has moved less than 0.03% over the
   last pass and the run is at least 1.8 us old. The run continues free for 0.2 us, and the figures are
   taken over the next 200 carrier cycles, so the rail has settled at least 2 us before the window.
5. After at most 30 passes (50 in rail_m16) without release the bench prints its residual and pass count but no PCE
   or rail figure, so every row that needs one fails.

bias_residual_mv is the larger of two figures: the gate shift still needed at the end of the window
(the projected final move of the gate) and each photocell's distance from its open-circuit voltage
over the window. drift_pct is the change of the cycle-averaged rail over the last 1 us before the
window. tests/test_steady.py runs the procedure on two synthetic cores with known answers, one of
which has free gates behind an isolator of known I-V and is started 30 mV off its equilibrium.

## 2 Figures

In the CI run of 2026-12-23 every steady bench released, on the extracted core at every corner.
The worst bias residual was 1.80 mV (rail_m16 at ss) and the worst drift 0.62% (pce_m5 at ss),
against 5 mV and 1%.

On the real core the same answer is reached from a start 30 mV off. `signoff sim
signoff/sagharvest.toml pce_m15 --corner tt --at gate_start=0,0.03` (extracted core) started every
gate at its bias node and 30 mV above it. The next table gives each run's own figures.

| Run | gate_start | Passes | PCE | Rail | Bias residual | Drift |
|---|---|---|---|---|---|---|
| tt | 0 | 14 | 38.253% | 1.5554 V | 1.70 mV | 0.48% |
| tt | 30 mV | 9 | 38.263% | 1.5556 V | 1.75 mV | 0.79% |
| tt, 70 C | 0 | 13 | 27.716% | 1.3240 V | 1.07 mV | 0.49% |
| tt, 70 C | 30 mV | 18 | 27.713% | 1.3239 V | 1.07 mV | 0.45% |

Both starts agree within 0.01 points of PCE and 0.2 mV of rail.

## 3 Failures met

The first procedure started every pass afresh from averaged stage nodes. Each restart dragged the
gates through their Cg by about three quarters of the internal nodes' error, and a gate moved at
most 30 mV a pass, so the estimate could not follow a 151 mV shift at ss. Held gates remove the drag,
and the run is now one transient with pauses.

A plain 100 kOhm pull on each gate changed the gate swing enough to move the state it held: at tt the
held rail settled at 1.33 V, and on release the gates jumped 9 mV and the rail climbed to 1.60 V. The
1 mH inductor in series keeps the pull about 5.8 MOhm at the carrier, and the release no longer
kicks the gates (same run at tt, scratch decks from `signoff sim signoff/sagharvest.toml pce_m15
--corner tt`).

A free gate walked 15 to 50 mV/us after release in the same runs, faster at finer time steps: at a
quarter of the time step it walked four times faster. A single NMOS gate driven through 50 fF
showed the same, 2.6 mV/us at period/64 and 47 mV/us at period/256 under the default reltol of
1e-3, and 0.04 mV/us at 1e-4. Each Newton solve leaves a charge error on a node whose only DC path
is a picoampere isolator, and the errors add up step by step. steady.inc sets reltol to 1e-5, and
the gates run free only 0.2 us before the window.

The rail settles with a time constant of about 0.5 us while the gates are held, so the first
release rule (0.2 mV a pass) took 20 passes at tt, and rail_m16's 1 MOhm load kept its rail moving
2.5 mV a pass after 30 passes at tt. The rule is 0.03% of the rail a pass, the benches start from a
rail estimate nearer the settled value, and rail_m16 allows 50 passes.
