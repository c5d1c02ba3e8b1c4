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
     - Switched rail for the microcontroller, connected to vrail while pg is high. Its load
       capacitance must stay small against the capacitance on vrail (section 4).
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

The switching is shown with 10 pF ∥ 1 MOhm on vrail and 1 pF ∥ 1 MOhm on vsw. The load
capacitance on vsw must stay small against the capacitance on vrail, because closing the switch
shares the rail's charge with it, and a load comparable to the rail's makes pg fall back each time
the switch closes.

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
the CI sign-off run of commit c917523 (2026-12-25, clean clone, empty HOME), which runs
signoff/sagharvest.toml and then signoff/rect_core.toml. Worst is the figure at the corner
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
excess. The whole IP at -5 dBm into 47 kOhm was run at tt only (section 7). The -15 dBm and -20 dBm rails
stay inside the range (vrail_v 1.238 to 1.596 V for pce_m15 and 0.696 V for pce_m20, from the same
run's logs).

signoff/sagharvest.toml ended SIGNOFF OPEN in that run, with 53 of 55 spec items passed and both
planted circuit faults caught (photocell_area_m2 by pv_units, ref_core_resistor_short by iq,
doc/notes/faults.md). rail_step_peak (no value at ff) and ref_dip_recover (21.6 us at ss) failed,
and each stands in signoff/pending (section 11). The model_pce row was met at every corner.
signoff/rect_core.toml ended SIGNOFF PASS: DRC found no violation, LVS matched, and the planted
layout fault (missing_cross_via) was caught by LVS.

The rail exceeds 1.9 V at 0 dBm after an RF dropout at fast process and 0 C. After a 4 us carrier
dropout it peaks at 1.947 V at ff and 0 C, against 1.816 V at tt and 1.563 V at ss, in ``signoff sim
signoff/sagharvest.toml rail_dropout --corner tt,ss`` and ``--corner ff --at temp=0`` on the present
cells (extracted core, schematic control blocks), a run made after the sign-off run above. The rows
rail_dropout_peak and rail_dropout_peak_ff_cold hold it, and the miss stands in signoff/pending
(section 11).

6. Typical curves
=================

The curves below are computed by the loss model (model/harvest.py, doc/notes/loss_model.md) with
its parameters from the block benches of the extracted core at each corner, in the run of ``make
-j3 sweeps`` of 2026-12-24 (build/sweeps). The core curves hold the core alone into its load, as
the conversion rows do. The curves marked "with limiter" add the schematic control blocks' DC rail
current, so the limiter holds the rail near 1.65 V. Points of the core curve at which a device
voltage leaves the model's I-V tables are not drawn.

.. figure:: plots/pce_power.png

   PCE and rail against available input power into 200 kOhm at 1 W/m², loss model, with the
   transistor points of the extracted core at tt (steady-state runs in the same ``make sweeps``).

The transistor points at tt, from the same run, are given in the next table with the model's
figure at the same condition.

.. list-table::
   :header-rows: 1
   :widths: 16 20 18 20 18 14

   * - Input power
     - Transistor PCE
     - Transistor rail
     - Model PCE
     - Model rail
     - Error
   * - -25 dBm
     - 5.92%
     - 0.193 V
     - 6.21%
     - 0.198 V
     - +0.29 pp
   * - -20 dBm
     - 20.35%
     - 0.638 V
     - 20.94%
     - 0.647 V
     - +0.59 pp
   * - -15 dBm
     - 38.25%
     - 1.555 V
     - 38.74%
     - 1.565 V
     - +0.49 pp
   * - -10 dBm
     - 51.68%
     - 3.215 V
     - 52.11%
     - 3.228 V
     - +0.44 pp
   * - -5 dBm
     - 52.33%
     - 5.753 V
     - 54.60%
     - 5.876 V
     - +2.27 pp

The -15 dBm transistor point is pce_m15 of the CI sign-off run of commit ad3a03d, and the others
are from ``make sweeps``. Above about -13 dBm the core alone drives its rail past the 0 to 1.9 V
range, which only the core's own testbenches do.

.. figure:: plots/pce_irradiance.png

   PCE at -15 dBm into 200 kOhm against irradiance, core, loss model.

At -15 dBm into 200 kOhm the model gives 22.5% in the dark and 38.7% at 1 W/m² at tt. The photocell
voltage V_PV of the NMOS-gate cell is 243 mV at 1 W/m² at tt, 362 mV at ss (0 C) and 57 mV at ff
(70 C), so the light gains the most at ss (from 18.0% to 41.8%) and little at ff (27.2% to
30.7%).

.. figure:: plots/charge_1uf.png

   Charge of a 1 uF storage capacitor from 0 V to the power-good threshold, with the load switch
   open and the photocells at their open-circuit voltage, loss model with the control blocks' DC
   rail current.

The next table gives the charge times. The chain column is a transient of the same charge with the
control blocks as schematic transistors and the model's core current as a table source, which
checks that no transient of the control blocks holds the rail on the way.

.. list-table::
   :header-rows: 1
   :widths: 14 16 18 22 22

   * - Corner
     - pg threshold
     - Input power
     - Model
     - Chain
   * - tt
     - 0.932 V
     - -15 dBm
     - 85.5 ms
     - 85.7 ms
   * - tt
     - 0.932 V
     - -20 dBm
     - 267.8 ms
     - 268.6 ms
   * - ss
     - 0.939 V
     - -15 dBm
     - 82.8 ms
     - 82.6 ms
   * - ss
     - 0.939 V
     - -20 dBm
     - 244.6 ms
     - 244.3 ms
   * - ff
     - 0.923 V
     - -15 dBm
     - 100.9 ms
     - 101.4 ms
   * - ff
     - 0.923 V
     - -20 dBm
     - 497.4 ms
     - not reached in 995 ms (rail 0.924 V at the end)

At ff and 70 C and -20 dBm the rail ends at the threshold. Below pg the load switch's low-threshold
PMOS leaks about 0.6 uA into the pull-down of vsw at ff and 70 C (670 nA at a 0.9 V rail, from a
DC sweep of the control blocks with each block's supply current read), which is as much as the
core delivers there. A cold start with the photocells at 0 V is slower by the time their hold
capacitors take to charge, which the model does not include.

.. figure:: plots/main_tt.png

   Whole-chain start-up at tt from the standby state, RF on at -10 dBm, extracted core with
   schematic control blocks. Made by scripts/plot_main.py from the waveforms of benches/main.sp in
   the CI sign-off run of 2026-12-23.

7. Loss budget and high-power roll-off
======================================

The loss model splits the available power into the load and seven losses (doc/notes/loss_model.md,
section 1). At -15 dBm into 200 kOhm and tt, 38.7% reaches the load. Conduction in the rectifying
devices takes 29.7%, the inductor of the L-match 26.7%, the parasitic capacitance at the stage
nodes another 2.2% of inductor loss, and the mismatch of the match 2.6%. Reverse leakage and the
isolators take under 0.1% each. The model's PCE there agrees with the extracted transistors within
0.5 pp at tt, 1.5 pp at ss and 0.7 pp at ff (model_pce row).

.. figure:: plots/loss_breakdown.png

   Share of the available power in the load and in each loss against input power, 47 kOhm,
   3 W/m², tt, with the limiter, loss model.

The roll-off at high power has three causes, in order of size.

1. The limiter. With the limiter the rail is held at 1.64 to 1.65 V at tt, so the load takes a
   fixed power and PCE falls as 1/P above the onset (about -13 dBm into 200 kOhm, about -7 dBm into
   47 kOhm). The shunt then takes 17 to 23% of the available power into 200 kOhm. The clamped rail
   lowers the core's input resistance, so the match reflects more (mismatch 8% at -12 dBm and 50%
   at 0 dBm into 200 kOhm), and the rectifying devices carry the shunt current as well (conduction
   30 to 36%).
2. Reverse leakage. The core alone into 200 kOhm peaks at 55.3% at -7 dBm at tt and falls to 48.4%
   at 0 dBm, as reverse leakage rises from 1.1% to 8.3% of the available power at a rail of 4.7 to
   9.8 V, far above the rail range. In the IP the limiter keeps the rail where reverse leakage stays
   under 0.3%.
3. Over-compensation. Each gate is biased by V_PV only, never by the stage voltage, so the bias
   cannot exceed V_PV (397 mV at 3 W/m² at ss and 0 C). Into 47 kOhm at 3 W/m² the model's reverse
   leakage stays at or under 0.3% up to 0 dBm at every corner, and the core's PCE still rises with
   power (32.5% at -5 dBm and 35.3% at 0 dBm at tt, at rails of 2.20 and 4.08 V).

The next table gives the core alone and the whole IP with its limiter at -5 and 0 dBm into 47 kOhm
at 3 W/m², each with the rail at which it was found.

.. list-table::
   :header-rows: 1
   :widths: 16 22 22 40

   * - Input power
     - Core alone
     - Whole IP with limiter
     - Source
   * - -5 dBm
     - 32.33% at 2.192 V
     - 18.28% at 1.648 V
     - transistors at tt, extracted core with schematic control blocks (core: pce_m5 of the CI
       run of commit ad3a03d; IP: rail_0dbm's testbench at -5 dBm into 47 kOhm in ``make sweeps``)
   * - -5 dBm
     - 32.51% at 2.198 V
     - 18.21% at 1.645 V
     - loss model at tt, ``make sweeps``
   * - 0 dBm
     - 35.35% at 4.076 V
     - 5.78% at 1.648 V
     - loss model at tt, ``make sweeps``
   * - 0 dBm
     - not run
     - 5.78% at 1.648 V
     - transistors at tt, rail_0dbm's testbench at 0 dBm into 47 kOhm in ``make sweeps``

The transistor run of the IP at -5 dBm ended with the limiter's tap 19.8 mV below vref over its
window, outside the 5 mV to which rail_0dbm holds its own balance, because its start state is the
balance at 0 dBm into 1 MOhm. Its figure is therefore near, not at, the limiter's own balance. The
run at 0 dBm into 47 kOhm ended 2.9 mV from the balance. Both figures were read from the runs'
logs (limiter_5dbm.log and limiter_0dbm.log), because the parser of that ``make sweeps`` run took the
rail twice from each log and printed no figure. The parser was mended after the run.

8. Area
=======

The rectifier core is drawn and measures 179.1 by 147.6 um, 26,435 um² (0.026 mm²). This is
signoff's rect_core.area_um2 (26435 um²), recorded by the LVS check of signoff/rect_core.toml run
in the CI run of commit c917523 (build/signoff/rect_core/report.json).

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
     - 217.0
     - 39716.2
     - 128.0
     - 99987
   * - divider
     - 0.0
     - 1487.5
     - 0.0
     - 3719
   * - limiter
     - 156.3
     - 0.3
     - 5194.0
     - 6625
   * - clamp_detect
     - 17.6
     - 1993.2
     - 143.9
     - 5200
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
     - 579.7
     - 43197.3
     - 5465.9
     - 116002

The estimate is dominated by ref_beta's res_high_po resistors (source, sense, start-up and fill
resistors and the summing network, 99,291 um² of the 116,002 um² after the factor, 86%), and next
by the limiter's 71 by 71 um lead capacitor and the clamp detector's resistors. With the drawn core
the IP comes to about 142,000 um² (0.142 mm²), estimated, without the wiring between the blocks.

9. Quiescent current
====================

The reference, divider, limiter, comparator and load-switch driver together draw 195.27 nA at a
1.2 V rail at tt (iq row, schematic, CI sign-off run of commit c917523), which is 234 nW at that
rail. The testbench holds the rail from a source, with vsw unloaded and no rectifier, and averages
its current from 250 to 300 us after a 1 us rail edge. The limiter's own share from an operating
point at a held 1.2 V rail is 1.82 nA at tt (limiter_iq row, schematic, same run). In iq's window the
limiter draws more, because its shunt gate is still bleeding down after the hand-over at ref_ok
(limiter_lead_kick in section 11). The other blocks' shares are not measured in the sign-off run,
and iq is not run at ss or ff.

10. Logic
=========

The IP has no digital logic. There is therefore no self-checking logic testbench, no reset test in
Icarus and no OpenROAD flow, and signoff reports its logic and Liberty checks as not applicable for
signoff/sagharvest.toml.

11. Open items
==============

The table lists what signoff/pending holds. Every miss of a row names its own corner's figure from
the sign-off run of section 5, and the rail_dropout row its figure from the run named there.
Besides these, the stretch row pce_m20 is missed (24.221% against 25% at tt) and gates nothing.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Item
     - State
   * - rail_step_peak
     - 1.851 V at tt and 1.893 V at ss (met) on the extracted core. At ff the transient stops with a
       time step too small 0.11 us after the step, so ff gives no value (doc/notes/rail_step.md).
   * - ref_dip_recover
     - 21.6 us at ss (10.8 us at tt, 12.3 us at ff) against 20 us after a dip to 0.3 V
       (doc/notes/ref_beta.md).
   * - rail_dropout_peak_ff_cold
     - 1.947 V at ff and 0 C after a 4 us carrier dropout at 0 dBm (1.816 V at tt and 1.563 V at ss,
       met). ref_ok falls on the return edge and the limiter runs its hand-over again
       (doc/notes/rail_dropout.md). At ff and 70 C the run does not finish within signoff's
       time-out (rail_dropout_ff_hot).
   * - iq_start_margin, dropout_long, dropout_pg, start_0dbm
     - iq and ref_start_mismatch hold by less than the spread that changes of the limiter's
       hand-over give. Dropouts of 8 and 20 us overshoot 1.9 V on a Norton stand-in, pg opens the
       switch for up to 1.5 us on the carrier's return, and pg rises only 10.8 us after RF on at
       0 dBm and tt (doc/notes/rail_dropout.md).
   * - mismatch_conversion
     - No mismatch samples are run on main or the limiter's transient rows. rise_m10 has ten at ss
       in CI, lim_dc thirty at every corner, and pce_m15 ten at tt and ff in ``make mismatch``.
   * - switch_leakage, storage_charge_ff
     - The load switch is still lvt 160/0.5 with no leakage row. At -20 dBm and ff a 1 uF storage
       capacitor ends at the power-good threshold (0.924 V after 995 ms, pg low) in ``make sweeps``,
       because the switch leaks 670 nA with pg low at ff and 70 C (section 6).
   * - pv_residual_net, mim_overlap_notes, pex_diodes_count, model_parasitic_term, brownout
     - Findings of the review of the drawn core that are not built yet (doc/design_review.rst,
       section 4).
   * - bias_strength
     - The selectable bias strength is not built.
   * - limiter_lead_kick
     - A ref_ok soon after a 1 us rail edge closes the limiter's lead switch while the lead plate
       is still below the rail, which kicks the shunt gate. The iq row is met (195.3 nA at tt), but
       its window still holds part of that shunt current (doc/notes/ref_beta.md, section 8).
   * - extracted_photocells, inner_net_names, extract_missing_file, vdd_corner_sets
     - Findings on the tools, each with the project's own workaround in place (signoff/pending).
