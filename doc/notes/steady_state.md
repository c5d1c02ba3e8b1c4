# Steady-state procedure

## Design

benches/steady.inc, written by scripts/gen_steady.py, runs in four steps. An operating point with
the RF off gives each photocell's open-circuit voltage. A DC sweep of a replica isolator gives its
gate current against the gate-to-bias voltage. A free first pass of 2 us from the bench's rail guess
settles the rail, the stage outputs and the internal nodes, whose averages start the next pass.
Four passes of 0.4 us then move each gate towards the shift that nulls the cycle-averaged current of
its isolator for the gate waveform of the last carrier cycle, read from the replica's table by
bisection, by 0.4 of that shift and at most 30 mV a pass. The measured run starts from the last
estimate, settles 2 us and takes its figures over the next 200 carrier cycles.

bias_residual_mv is the larger of two figures. The photocell part is the difference between each
cell's open-circuit voltage and its average over the measurement window. The gate part is the
shift that would still null each isolator's current at the end of the run, the gate's projected
final move. tests/test_steady.py runs the procedure on a synthetic core with known answers.

## Failures met

A first version forced the rail through 1 ohm in short passes and solved for zero surplus current.
It placed the rail at 1.14 V where the free run settled at 1.50 V, because the stage nodes had not
settled in 0.2 us. A second version corrected the gates by their measured average offset. That
offset is mostly the instant shift of a gate coupled through a nonlinear gate capacitance, not a
charge that the isolator moves, and the correction pushed the gates 140 mV off. Replica isolators
driven by copies of the gate voltages read nanoamperes of displacement current instead of the
picoamperes of DC current. A full step to the table's equilibrium overshot by about twice, because
moving a gate moves the stage around it, so the passes now move by 0.4 of the shift.

## Open

In the CI run of 2026-12-23 (schematic) the residual is 2.3 to 5.2 mV at tt but reaches 151 mV
at ss on the -15 dBm bench, where the passes oscillate at some gates, and the drift rows of the
-15 and -16 dBm benches read 2.09% and 1.19% at ss. Those rows stand in signoff/pending.
