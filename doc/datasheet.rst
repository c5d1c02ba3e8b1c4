=====================
sagharvest datasheet
=====================

1. Description
==============

sagharvest is an RF energy-harvesting front end on SKY130 for the always-on domain of a batteryless
tag. It converts a differential 920 MHz signal of microwatts into a rail (vrail), flags the rail as
good (pg) and switches it through to the microcontroller (vsw). The front end contains no digital
logic.

The rectifier is a four-stage cross-coupled differential-drive CMOS rectifier of nfet_01v8_lvt and
pfet_01v8_lvt with cap_mim_m3_1 coupling and smoothing capacitors. Each gate is AC-driven by the
opposite RF phase, which lowers the on-resistance and the reverse leakage together, as described in
sections 1 and 2 of "Differential-Drive CMOS Rectifier with Photovoltaic-Assist and
Self-Vth-Cancellation Schemes" (Watanabe et al.). Each gate is also DC-biased by an on-chip
junction photocell through an anti-parallel pair of long diode-connected PMOS, which compensates the
threshold voltage (PV-assisted threshold compensation, section 2 of the same paper). A photocell
works open-circuit as a junction diode in parallel with its photocurrent, as in section 2 of
"Improvement of Power Conversion Efficiency in Photovoltaic-Assisted UHF Rectifiers by Adopting
Non-Silicide PV Cells" (Kotani and Bando). The transistors and isolators of the drawn core lie under
a met5 shield and the photocell junctions are left open to light, as both papers shade their
transistors (section 2 of the first, section 3 of the second).

The core uses PV-only references. Each NMOS-gate photocell sits on its stage input and each
PMOS-gate photocell on its stage output, so no gate bias exceeds the photocell voltage V_PV. The
SVC+PV wiring of the first paper biases the gates from the stage output as well and compensates more
at low power, but it over-compensates at high power (the first paper, section 3) and stopped the
cascade at ss and 70 C in this design (doc/notes/pv_wiring.md), so it is kept as a recorded option.

A weak-inversion beta-multiplier reference (ref_beta) supplies vref, a bias current (nbias) and a
valid flag (ref_ok). A res_xhigh_po divider on the rail feeds both a reference-gated shunt limiter,
which holds the rail near 1.6 V and has a coarse clamp that acts before ref_ok, and a hysteretic
power-good comparator (pgcomp). pg drives a PMOS load switch (loadsw) from vrail to vsw.

2. Block diagram
================

The drawing shows the six blocks and the nets between them. The L-match is off chip.

::

                off chip                    rect_core (drawn)
   rfp ──[ L/2, Q 30 ]──┐    ┌──────────────────────────────────────────────┐
                        ├───►│ stage1 ─v1─ stage2 ─v2─ stage3 ─v3─ stage4   ├──┬──────────► vrail
   rfn ──[ L/2, Q 30 ]──┘    │ gates biased on nb1..nb4 and pb1..pb4 by     │  │
                             │ eight pv_bias photocells                     │  │
                             └──────────────────────────────────────────────┘  │
                                                                               │ vrail supplies
     ┌──────────┐  vref, nbias, ref_ok   ┌─────────┐           t_lim           │ every block below
     │ ref_beta ├───────────┬───────────►│ limiter │◄─────────────────┐        │
     └──────────┘           │            └─────────┘                  │        │
                            │            ┌─────────┐  t_on, t_off ┌───┴─────┐  │
                            └───────────►│ pgcomp  │◄─────────────┤ divider │◄─┘
                                         └────┬────┘              └─────────┘
                                              │ pg
                                              ├────────────────────────────────────────► pg
                                         ┌────▼────┐
                                         │ loadsw  ├─────────────────────────────────────► vsw
                                         └─────────┘

3. Pins
=======

The pins are the ports of the sagharvest subcircuit in cells/sagharvest.spice, in order.

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - Pin
     - Direction
     - Description
   * - rfp
     - input
     - RF input, positive phase, from the off-chip L-match
   * - rfn
     - input
     - RF input, negative phase, from the off-chip L-match
   * - vrail
     - output
     - Rectified rail, which also supplies ref_beta, the divider, the limiter, pgcomp and loadsw
   * - vsw
     - output
     - Switched rail for the microcontroller, connected to vrail while pg is high
   * - pg
     - output
     - Power good, high once vrail has passed the rising threshold and ref_ok is high
   * - vss
     - ground
     - Ground of the rectifier and the control blocks
   * - v1, v2, v3
     - internal
     - Outputs of rectifier stages 1 to 3, brought out for testbench access
   * - nb1 to nb4
     - internal
     - NMOS-gate bias node of stage 1 to 4, V_PV above the stage input, brought out for
       testbench access
   * - pb1 to pb4
     - internal
     - PMOS-gate bias node of stage 1 to 4, V_PV below the stage output, brought out for
       testbench access

4. Operating conditions
=======================

The IP is specified over the conditions in the first table.

.. list-table::
   :header-rows: 1
   :widths: 24 36 40

   * - Parameter
     - Condition
     - Note
   * - Carrier
     - 920 MHz, differential
     -
   * - Source
     - 100 ohm differential
     - two 50 ohm legs in the testbenches
   * - Matching
     - off-chip lumped L-match, inductor Q 30
     - 93.5 nH with a series loss of ωL/30 in each leg and 56 fF across the RF pins, one set of
       values for every bench and corner (doc/notes/lmatch.md)
   * - Input power
     - -30 to 0 dBm
     - rows are held at -20, -16, -15, -10, -5 and 0 dBm
   * - Rail
     - 0 to 1.9 V
     -
   * - Temperature
     - 0 to 70 C
     -
   * - Irradiance
     - dark to 3 W/m²
     - photocell model of a 7 x 7 um cell at 0.3 A/W, 14.7 pA per W/m²

The second table gives the sign-off corners of signoff/sagharvest.limits.toml. vdd is the rail that
a block testbench applies with a source, and the testbenches whose rail is made by the rectifier
apply none. The conversion rows are also held at ss with 70 C and at ff with 0 C, where photocell
compensation is weakest and strongest. The power-good, reference start-up and limiter DC rows add 30
mismatch samples at each corner.

.. list-table::
   :header-rows: 1
   :widths: 12 14 12 16 16 16

   * - Corner
     - Process
     - vdd
     - Temperature
     - Resistors
     - Capacitors
   * - tt
     - tt
     - 1.2 V
     - 27 C
     - nominal
     - nominal
   * - ss
     - ss
     - 0.8 V
     - 0 C
     - high
     - high
   * - ff
     - ff
     - 1.9 V
     - 70 C
     - low
     - low

5. Electrical characteristics
=============================

PCE is load power over available source power. A conversion figure is taken over 200 carrier cycles
after the rail, started from its DC estimate, has settled for 2 us, and every conversion row has a
drift row and a bias-residual row of its own that hold it to a settled state. The figures are from
the CI sign-off run of commit 0452649 (2026-12-23, clean clone). Worst is the figure at the corner
under Where, with the mismatch sample where one is named. Status is signoff's own, and "on the
schematic" marks a row that ran with schematic control blocks. The Source column says which
netlists each row simulated. "extracted core" is the netlist extracted from the drawn core,
"schematic" is the SPICE netlist of cells/, and "model" is the loss model. rail_0dbm's testbench
holds the extracted core with the schematic reference, divider and limiter. The whole-chain rows
hold the extracted core with every control block as a schematic.

.. include:: datasheet_rows.rst

The rectifier rows simulate the core alone, without the limiter, so the rail is not held to its
0 to 1.9 V range there. At -5 dBm into 47 kOhm (pce_m5) the same runs' logs give vrail_v of 2.192 V
at tt, 2.194 V at ss, 2.125 V at ff and 2.250 V at ff and 0 C, and at -16 dBm into 1 MOhm
(rail_m16) the row's own figures run from 2.345 V (ss at 70 C) to 2.830 V (ss). These rows give the
core's conversion at a rail that the IP never reaches, because in the IP the limiter shunts the
excess. No run of the whole IP at -5 dBm into 47 kOhm has been made. The -15 dBm and -20 dBm rails
stay inside the range (vrail_v 1.238 to 1.596 V for pce_m15 and 0.696 V for pce_m20, from the same
run's logs).

signoff/sagharvest.toml ended SIGNOFF OPEN in that run, with 47 of 54 spec items passed. Six
failed (model_pce among them, for want of its testbench) and rail_step_peak gave no value at ff, and
each of them stands in signoff/pending. signoff/rect_core.toml
ended SIGNOFF PASS: DRC found no violation, LVS matched 92 devices and 15 ports, and the planted
layout fault (missing_cross_via) was caught by LVS.

6. Typical curves
=================

The PCE and charging curves are computed by the loss model, model/harvest.py, which is not built
yet, so the first three figures below are not in the tree.

.. figure:: plots/pce_power.png

   PCE against input power, loss model.

.. figure:: plots/pce_irradiance.png

   PCE against irradiance, loss model.

.. figure:: plots/charge_1uf.png

   Charging of a 1 uF storage capacitor, loss model.

.. figure:: plots/main_tt.png

   Whole-chain start-up at tt from the standby state, RF on at -10 dBm, extracted core with
   schematic control blocks. Made by scripts/plot_main.py from the waveforms of benches/main.sp in
   the CI sign-off run of 2026-12-23.

7. Loss budget and high-power roll-off
======================================

The breakdown of the losses by stage and the high-power roll-off come from the loss model,
model/harvest.py, which is not built yet, so this section holds no figures.

8. Area
=======

The rectifier core is drawn and measures 179.1 by 147.6 um, 26,435 um² (0.026 mm²). This is
signoff's rect_core.area_um2 (26435.16 um²), recorded by the LVS check in the CI sign-off run of
commit 0452649 (build/signoff/rect_core/report.json).

The control blocks are not drawn, so their area is an estimate from device areas by
scripts/area_estimate.py. It sums W x L of every MOS (the kit's W is the width over all fingers),
W x L of every res_high_po and res_xhigh_po body and W x L of every cap_mim_m3_1 in cells/, and
multiplies the MOS and resistor sums by a layout factor of 2.5 and the MIM sum by 1.2 to allow for
diffusion, contacts, heads and spacing. The table gives its output on the cells of this commit.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 20

   * - Block
     - MOS (um²)
     - Resistor (um²)
     - MIM (um²)
     - Estimate (um²)
   * - ref_beta
     - 188.3
     - 37633.8
     - 64.0
     - 94632
   * - divider
     - 0.0
     - 1487.5
     - 0.0
     - 3719
   * - limiter
     - 125.6
     - 649.2
     - 5067.2
     - 8018
   * - pgcomp
     - 84.1
     - 0.0
     - 0.0
     - 210
   * - loadsw
     - 104.8
     - 0.0
     - 0.0
     - 262
   * - total
     - 502.6
     - 39770.5
     - 5131.2
     - 106840

The estimate is dominated by ref_beta's res_high_po source and sense resistors and summing network
(94,084 um² of the 106,840 um² after the factor, 88%), and next by the limiter's 71 by 71 um lead
capacitor. With the drawn core the IP comes to about 133,000 um² (0.133 mm²), estimated, without the
wiring between the blocks.

9. Quiescent current
====================

The reference, divider, limiter, comparator and load-switch driver together draw 160.11 nA at a
1.2 V rail at tt (iq row, schematic, CI sign-off run of commit 0452649), which is 192 nW at that
rail. The testbench holds the rail from a source, with vsw unloaded and no rectifier. The limiter's
own share in the same run is 19.159 nA at tt (limiter_iq row, schematic). The other blocks' shares
are not measured separately, and iq is not run at ss or ff.

10. Logic
=========

The IP has no digital logic. There is therefore no self-checking logic testbench, no reset test in
Icarus and no OpenROAD flow, and signoff reports its logic and Liberty checks as not applicable for
signoff/sagharvest.toml.

11. Open items
==============

The table lists what signoff/pending holds. Every miss of a row names its own corner's figure from
the sign-off run. Besides these, the stretch row pce_m20 is missed (24.221% against 25% at tt) and
gates nothing.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Item
     - State
   * - limiter_pm
     - Phase margin 22.6 deg at ff (22.8 at tt, 23.7 at ss) against 45 deg, worst at 1 uF and 0.46 to
       1 uA of shunt current (doc/notes/limiter_loop.md).
   * - model_pce
     - The loss model and its model testbench are not built, so the row is not measured.
   * - rail_step_peak
     - 1.92 V at ss (1.73 V at tt) against 1.9 V on the extracted core. At ff the transient stops
       with a time step too small in the step from -30 dBm, so ff gives no value and the cause is
       not found (doc/notes/loadsw.md).
   * - clamp_gating
     - 147 uA at ff against 1 uA. The diode-stack clamp conducts from 1.33 V at ff and 70 C before
       ref_ok, unsolved after three attempts.
   * - ref_dip_recover
     - 28.2 us at ss (19.3 us at tt, 14.9 us at ff) against 20 us after a dip to 0.3 V
       (doc/notes/ref_beta.md).
   * - ref_start_mismatch
     - 21.8 us at ss sample 29 against 20 us (worst 19.8 us at tt sample 23, 16.1 us at ff sample 23).
   * - chain_vref_settle
     - 2.28% at ss (2.02% at ff, 1.59% at tt) against 2%, because the rail still walks up after the
       limiter's hand-over (doc/notes/ref_beta.md, doc/notes/limiter_clamp.md).
   * - loss_model
     - The loss model, its block-bench parameters and its model testbench are not built.
   * - fault_circuit_model, fault_circuit
     - The two planted circuit faults are not built.
   * - datasheet
     - Sections 6 and 7 wait for the loss model.
   * - mismatch_conversion
     - No mismatch samples are run on the conversion, start-up (rise_m10, main) or limiter
       transient rows.
   * - crossing_ref_start, crossing_clamp_peak, crossing_clamp_gating
     - At the range crossings of ``make crossings`` (schematic), ref_start misses at three
       crossings (26.66 us worst, at ss_passives_low), clamp_step peaks at 2.007 V at
       ss_passives_low, and clamp_gating gives 147.3 uA at ff_low and 178.6 uA at ff_passives_high
       (doc/notes/crossings.md).
   * - extracted_photocells, inner_net_names, extract_missing_file, vdd_corner_sets
     - Findings on the tools, each with the project's own workaround in place (signoff/pending).
