# Simulator settings and model traps

## gmin

ngspice's default gmin of 1 pS sits across every junction. At a 2 V bias node it draws 2 pA, a
seventh of the 14.7 pA photocurrent at 1 W/m², and in an early isolator trial it moved a gate by
113 mV at ss and 0 C. signoff/sagharvest.toml sets gmin to 1e-14 for every run. At 1e-15 the
transient of the -15 dBm bench failed with a time step too small at the stage-1 PMOS bias node at
ss, so the value is one decade above that.

## Parasitic junction models

The kit's parasitic pwell-to-deep-nwell diode model slowed the -15 dBm transient six-fold (three
times the Newton iterations a point). The kit's ngspice library also has an nwell-to-substrate
diode (sky130_fd_pr__model__parasitic__diode_ps2nw), which was not tried for the isolator's well;
the p+/nwell models that stood in for it stopped the same bench at ss and 70 C with a time step too
small at the stage-1 PMOS bias node, or leaked 1.97 pA from a bias node at tt (isolator bench). The
schematic therefore carries no well junction. Magic extracts the wells' junctions as capacitors
(about 17 fF on each bias node, 17 to 23 fF from each photocell pocket to its deep nwell), and the
conversion benches simulate the extracted core (doc/notes/layout.md), so the junctions' leakage, a
few femtoamperes at these sizes, is not modelled.

## Newton tolerance on floating nodes

A node whose only DC path is a picoampere isolator drifts under the default reltol of 1e-3, because
each Newton solve leaves a small charge error that adds up step by step. benches/steady.inc sets
reltol to 1e-5 (doc/notes/steady_state.md). The other benches keep the default; over the 1 to 3 us
of rise_m10 and main a gate drifts a few millivolts that way.

## Resistor instances

res_xhigh_po has a behavioral body resistance. The divider's 34 unit instances made the whole-chain
transient about twice as slow as the same divider drawn as four series legs, so the schematic has
one instance a leg. The load switch's sixteen 10 um fingers are one 16-finger device (w is the total
width with nf in this kit), which gave the same on-current in an operating-point check.
