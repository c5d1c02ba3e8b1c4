=============================
sagharvest design review
=============================

1. Findings
===========

The architecture was reviewed before design work by reviewers who had no part in it, and again
later for the cases of section 2. Each finding below is a failing case worked through the
architecture, the change it caused, and the test or run that covers it. The last column says what
the landing named in each section's introduction ran and what it showed, from the schematic of the
control blocks and, where a bench instantiates rect_core and the row says so, its extracted layout.
Sections 1 to 3 give the CI run of commit c917523 on a clean clone (2026-12-25), each figure read
from its own corner's run log, unless a row names another run or says that it was not rerun.
Sections 4 and 5 give the runs named in their rows.

The first table lists the findings of the first review.

.. list-table::
   :header-rows: 1
   :widths: 4 28 10 24 16 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - This landing
   * - 1
     - The corners paired slow with cold and fast with hot, the easiest cases for photocell
       compensation. V_PV falls about 4 mV/K against 1 to 2 mV/K for Vth.
     - blocks conversion rows
     - Rows at ss and 70 C (pce_m15, rail_m16, rise_m10) and at ff and 0 C (pce_m5), with drift
       rows.
     - those rows in CI
     - Run (CI run of c917523, extracted core): at ss and 70 C pce_m15 gives 24.21%, rail_m16
       2.345 V and rise_m10 0.763 us, and at ff and 0 C pce_m5 gives 34.07%, all met. The drift rows
       read 0.476% and 0.339% on pce_m15 and rail_m16 at ss and 70 C and 0.017% on pce_m5 at ff and
       0 C (met).
   * - 2
     - A single diode-connected isolator rectifies the gate swing and shifts the gate DC by
       80 to 240 mV.
     - blocks pce_m15, pce_m5
     - Anti-parallel pair of long diode-connected PMOS in one nwell tied to the bias node.
     - isolator bench at every corner and both crossings, offset at most 20 mV
     - Run (CI run of c917523, schematic): the largest offset is 9.99, 12.42 and 7.91 mV at tt, ss
       and ff, 11.69 mV at ss and 70 C and 12.92 mV at ff and 0 C (met). The leakage is 1.0e-4 pA at
       tt, with the well's junction to the substrate left out of the schematic
       (doc/notes/simulator.md).
   * - 3
     - The steady-state benches could neither find nor check the bias nodes, whose time constants
       are milliseconds.
     - blocks every conversion row
     - benches/steady.inc starts the photocells at their open-circuit voltage and moves each gate
       to the shift that nulls its isolator current, found from the isolator's I-V table and the
       gate waveform; bias_residual_mv is held to 5 mV.
     - rows \*_residual; pce_m15 started 30 mV off
     - Run (CI run of c917523, extracted core): every residual row is met, the worst being 1.80 mV
       on rail_m16 at ss. tests/test_steady.py passed in the same run. pce_m15 started 30 mV off was
       not rerun in this landing (doc/notes/steady_state.md, ``signoff sim`` runs at tt).
   * - 4
     - At RF on the bias networks could not follow the stage levels, and a start from 0 V could
       stall.
     - blocks rise_m10, function
     - Hold capacitor on every photocell, each Cg returned to the opposite internal node, RF on
       from the standby state.
     - rise_m10 and main from standby, printing the worst gate-bias error at 1 us
     - Run (CI run of c917523, extracted core): rise_m10 crosses at 0.632, 0.674 and 0.666 us at tt,
       ss and ff with gate_bias_err_mv at 151.7, 261.5 and 34.7 mV, and at 0.763 us with 119.2 mV at
       ss and 70 C. main, with the schematic control blocks, passes 1.1 V on vsw 3.79, 4.19 and
       3.42 us after RF on at tt, ss and ff.
   * - 5
     - Nothing carried "reference valid", so an OTA with tail current and a low vref pulls the
       rail down.
     - blocks function
     - ref_beta has ref_ok, which gates the precise limiter loop and pg.
     - main printing t_ref_ok_us and t_pg_us; clamp_step printing the shunt current before ref_ok
     - Run (CI run of c917523): ref_ok comes 0.99, 1.23 and 0.81 us after RF on at tt, ss and ff
       (main, extracted core with schematic control blocks). With ref_ok held low the shunt carries
       0.032, 0.035 and 0.037 uA at tt, ss and ff (clamp_step, schematic, clamp_gating met).
   * - 6
     - The limiter was off for microseconds after RF on, and the rail passes 1.9 V.
     - overstress
     - Coarse clamp without the reference; rows rail_peak and rail_step_peak.
     - main and rail_step at every corner
     - Run (CI run of c917523, extracted core with schematic control blocks): main's rail peaks at
       1.33, 1.46 and 1.29 V and rail_0dbm's at 1.650, 1.675 and 1.635 V at tt, ss and ff (met).
       rail_step peaks at 1.851 V at tt and 1.893 V at ss (met) and gives no value at ff, where its
       step from -15 dBm stops with a time step too small at 0.61 us (pending, rail_step_peak).
   * - 7
     - The precise loop's two poles cross between the on-chip smoothing and 1 uF, where the phase
       margin falls below 25 degrees.
     - blocks limiter_pm
     - Lead RC from the rail to the shunt gate inside the limiter; lim_loop grids 17 rail
       capacitances and 14 shunt currents.
     - lim_loop at every corner, at least 45 degrees
     - Run (CI run of c917523, schematic): 60.18, 58.60 and 62.37 degrees at tt, ss and ff, worst
       at 5 pF and 1 mA at each (met). The 60-degree aim is missed at ss.
   * - 8
     - pg_rise and pg_hyst could not run at corners with different vdd.
     - blocks pg rows
     - The rows give the reason that the rail is the bench's own sweep.
     - pg_dc at three corners and 30 samples
     - Run (CI run of c917523, schematic, 30 samples a corner): the rising threshold spans 0.877
       to 0.982 V at tt, 0.867 to 0.997 V at ss and 0.882 to 0.971 V at ff, and the hysteresis 108.6
       to 117.1, 117.5 to 123.6 and 103.9 to 115.7 mV at tt, ss and ff (met).
   * - 9
     - A photocell entered in the wrong units shows about 0.7 V.
     - blocks every RF row
     - Photocells are entered as area=49 perim=28 rs_int=0.
     - pv bench at three corners; schematic against extracted within 5 mV
     - Run (CI run of c917523, pv bench, schematic cell): 242.9, 361.9 and 57.2 mV at tt, ss and
       ff (met). layout/pex_diodes.py restored rs_int=0 on the 8 extracted photocells, whose
       distance from their open-circuit voltage in the steady benches, at most 0.21 mV (rail_0dbm at
       ff), cannot fail (pending, pv_residual_net). The 5 mV comparison of the pv bench itself is
       not run on the extracted cell.
   * - 10
     - The power-good budget had no line for the reference's own mismatch.
     - blocks pg_rise
     - Mirror units of 2/4 um with 6.8 MOhm source resistors, NMOS units of 10 um2,
       temperature-corrected vref (doc/notes/ref_beta.md).
     - pg_dc with 30 samples at three corners, printing vref
     - Run (CI run of c917523, schematic, 30 samples a corner): vref sigma 10.1, 11.9 and 8.8 mV at
       tt, ss and ff, still over the 8 mV at 3 sigma of the budget. The rising threshold's mean less
       3 sigma is 0.861, 0.851 and 0.866 V at tt, ss and ff (pg_rise_3sigma met).
   * - 11
     - CPU time of the whole-chain run.
     - degrades margin
     - main stops 0.5 us after its event, capped at 22 us.
     - run times from the first full sign-off run
     - The CI run of c917523 took 46.7 minutes of wall time and 318 CPU minutes, over the 30-minute
       aim. Its longest runs were rail_0dbm's, 22.9, 23.9 and 24.5 minutes at tt, ss and ff
       (doc/notes/run_times.md).

2. Cases of the second review
=============================

The second table lists the cases found later, with the run each needed. Its last column gives the
CI run of commit c917523.

.. list-table::
   :header-rows: 1
   :widths: 4 28 10 24 16 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - This landing
   * - R1
     - A capacitively triggered start-up leaves the reference dead on a 100 ms rail ramp or after
       a dip to 0.3 V.
     - blocks function
     - The start-up node is held high by leakage whenever the core is off, so no zero-current
       state is stable at DC.
     - ref_slow (100 ms ramp) and ref_dip (dip to 0.3 V for 20 us) at every corner, rows
       ref_slow_vref, ref_slow_ok and ref_dip_recover
     - Run (CI run of c917523, schematic): the reference restarts in both cases at every corner.
       After the 100 ms ramp vref is at most 0.0003% (ss) from its settled value and ref_ok reads
       1.199, 0.800 and 1.898 V at tt, ss and ff (met). The dip recovery takes 10.8, 21.6 and
       12.3 us at tt, ss and ff and misses its 20 us row at ss (pending, ref_dip_recover).
   * - R2
     - A conversion row can pass on a gate bias that is not the steady state.
     - blocks conversion rows
     - Every steady-state bench prints bias_residual_mv, held by rows of their own to 5 mV.
     - rows \*_residual
     - Run (CI run of c917523, extracted core): every residual row is met, the worst being 1.80 mV
       on rail_m16 at ss, and none stands in the pending list.
   * - R3
     - A 20 ns clamp cannot hold 1.9 V on a 0 dBm step with the on-chip smoothing alone.
     - overstress
     - Clamp sized from the step slope; rail_step held to 1.9 V at every corner.
     - rail_step and clamp_step rows
     - Run (CI run of c917523): clamp_step peaks at 1.857, 1.820 and 1.741 V at tt, ss and ff
       (schematic, met). rail_step peaks at 1.851 V at tt and 1.893 V at ss (extracted core, met)
       and gives no value at ff (pending, rail_step_peak).
   * - R4
     - pg_ramp could time the switch from its own late decision.
     - blocks pg_switch
     - pg_ramp measures from the ramp's crossing of the static threshold that a quasi-static sweep
       of the same circuit finds in the same deck.
     - pg_ramp; a delayed comparator in a scratch copy
     - Run (CI run of c917523, schematic): t_close_us 5.78, 7.02 and 4.67 us at tt, ss and ff
       (met). The delayed comparator was last tried in a scratch copy on the first-cut reference and
       was not rerun in this landing.

3. Cases of the review of the first landing
===========================================

The third table lists the findings of the review of the first landing (design-review finding
numbers 12 to 20) and the runs held over from the first review. Its last column gives what this
landing ran and what it showed. Figures are from the extracted core for every bench that
instantiates rect_core, and from the schematic for the control blocks, each read from its own
corner's run log of the CI run of commit c917523 (2026-12-25) unless a row names another run or
says that it was not rerun in this landing.

.. list-table::
   :header-rows: 1
   :widths: 4 28 10 24 16 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - This landing
   * - 12
     - Figures at the wrong corner in the pending list and the review table.
     - misleads every reader
     - Each figure is read from its own corner's run log.
     - signoff/pending checked line by line against the run's logs
     - The two row misses of signoff/pending, rail_step_peak (no value at ff, 1.851 V at tt and
       1.893 V at ss) and ref_dip_recover (21.6, 10.8 and 12.3 us at ss, tt and ff), agree with
       their corners' run logs. lim_dc's thirty samples, which mismatch_conversion gives at every
       corner, ran at tt alone because the lim_dc_rail row named no corners. The row now names tt,
       ss and ff (finding 3, 8).
   * - 13
     - The gate-bias estimate could not converge (151 mV at ss, 201 mV at -25 dBm).
     - blocks every conversion row
     - Gates and photocells held by bench-only pulls while the rail settles, moved by Newton passes
       to their isolator equilibrium, released 0.2 us before the window, with reltol 1e-5
       (doc/notes/steady_state.md).
     - rows \*_residual and \*_drift; tests/test_steady.py, with a start 30 mV off
     - Run (CI run of c917523, extracted core): every residual row is met (worst 1.80 mV, rail_m16
       at ss) and every drift row (worst 0.62%, pce_m5 at ss). tests/test_steady.py passed in the
       same run, with the synthetic core's gates landing within 1 mV of their known equilibrium from
       a start 30 mV off. pce_m15 on the extracted core started 30 mV off was not rerun in this
       landing (38.263% against 38.253% at tt in the ``signoff sim`` runs of
       doc/notes/steady_state.md).
   * - 14
     - Rectifier NMOS bulks on vss undo the photocell through the body effect.
     - degrades margin
     - Bulk on the stage input, in deep-nwell pockets that the layout draws.
     - note with both variants' figures
     - Not rerun in this landing. In doc/notes/nmos_bulk.md (``signoff sim`` runs, schematic core,
       earlier steady-state procedure) the bulk on vin gives pce_m15 4.0, 4.7 and 2.9 points more at
       tt, ss and ss at 70 C, and with the bulk on vss the converged procedure did not reach a
       steady state at tt.
   * - 15
     - The rail passed 1.9 V after the hand-over (2.07 V at ff) while vref overshot.
     - overstress
     - Limiter anti-windup and over-limit paths made faster; chain_settle bench from Norton fits.
     - chain_settle rows
     - Run (CI run of c917523, schematic control blocks on the rectifier's Norton fits): rail peak
       1.794, 1.814 and 1.504 V and vref error from 20 us on 1.44, 0.19 and 0.07% at tt, ss and ff
       (both rows met). The earlier misses came with the former start-up of the reference
       (doc/notes/ref_beta.md, section 5).
   * - 16
     - pg bounced when the switch closed.
     - blocks pg_hyst
     - The switch gate is slew-limited and pgcomp has a Schmitt output. The two ss misses were in
       fact ref_ok's edges on samples with a low vref (doc/notes/pgcomp.md).
     - pg_hyst at every sample
     - Run (CI run of c917523, schematic, 30 samples a corner): 108.6 to 117.1 mV at tt, 117.5 to
       123.6 mV at ss and 103.9 to 115.7 mV at ff (met).
   * - 17
     - No mismatch margin on the power-good threshold.
     - blocks pg_rise
     - Source-degenerated reference mirrors; vref sigma 10.0, 11.8 and 8.9 mV at tt, ss and ff.
     - pg_rise_3sigma, 30 samples, every corner
     - Run (CI run of c917523, schematic): 0.861, 0.851 and 0.866 V at tt, ss and ff (met), with
       vref sigma 10.1, 11.9 and 8.8 mV. The 8 mV at 3 sigma of the budget is still not reached.
   * - 18
     - rail_step never stepped from a regulated rail.
     - blocks the rail range
     - A step from the -15 dBm fit to the 0 dBm fit after 20 us of regulation in chain_settle.
     - chain_step_peak
     - Run (CI run of c917523, schematic control blocks on the Norton fits): 1.627, 1.668 and
       1.361 V at tt, ss and ff (met). rail_step peaks at 1.851 V at tt and 1.893 V at ss on the
       extracted core (met) and gives no value at ff (pending, rail_step_peak).
   * - 19
     - lim_loop fed the rail from 10 kOhm at every point.
     - limiter_pm can pass on the wrong plant
     - The Norton resistance follows the rectifier's output (a fitted law, 106 kOhm at 1 mA to
       830 kOhm at 0.05 uA), grid from 0.05 uA.
     - lim_loop at every corner
     - Run (CI run of c917523, schematic): 60.18, 58.60 and 62.37 degrees at tt, ss and ff (met).
       The worst point is 5 pF and 1 mA at each corner, where the law gives 106 kOhm.
   * - 20
     - rail_0dbm read the rail while the precise loop was far from balance.
     - overstates margin
     - The bench starts the shunt gate, the lead capacitor and the rail where the limiter's own loop
       sits after a 300 ms power-up on a Norton source with the RF off
       (doc/notes/limiter_balance.md).
     - rail_0dbm_balance, t_lim - vref over the window within 5 mV
     - Run (CI run of c917523, extracted core with schematic limiter): t_lim - vref 1.99, 2.22 and
       3.81 mV and rail_0dbm 1.650, 1.675 and 1.635 V at tt, ss and ff. Every rail_0dbm row is met.
   * - 3, 8
     - Held over: pce_m15 started 30 mV off, range crossings, mismatch on start-up and limiter.
     - 
     - 
     - make crossings, samples on ref_start and lim_dc
     - Run (CI run of c917523, schematic): the worst of ref_start's 30 samples is 13.24, 19.97 and
       12.67 us at tt, ss and ff (sample 23 at each, ref_start_mismatch met). lim_dc ran its 30
       samples at tt alone, with a worst rail of 1.714 V (sample 10, met); ``signoff sim
       signoff/sagharvest.toml lim_dc --corner ss,ff --samples 30`` gives at most 1.651 V (ss
       sample 16, met), and the row now runs at all three corners. ``make crossings`` and the 30 mV
       start on the extracted core were not rerun in this landing (doc/notes/crossings.md and
       finding 13).

4. Cases of the review of the drawn core
========================================

The fourth table lists the findings of the review of the drawn core and the loss model
(design-review finding numbers 21 to 32 and 38). The control blocks' findings 21, 22, 24, 25 and 31
are built in this landing, and their last column gives the ``signoff sim`` runs of the merged cells
named there, on the schematic control blocks and the extracted core. The other findings are not
built yet, and each stands in signoff/pending under the key named.

.. list-table::
   :header-rows: 1
   :widths: 4 28 10 24 16 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - This landing
   * - 21
     - The limiter OTA's input device and its current-steering twins differed in geometry, so their
       thresholds sat 83 mV apart at ff and the transconductance was about nine times its design.
     - blocks limiter_pm
     - Every device of the input pair is one 1/1 PMOS unit, ratio by count (four in series beside
       seven twins), and the tail follows the shunt current through a replica unit of the shunt
       (doc/notes/limiter_loop.md).
     - lim_loop at every corner
     - Run (``signoff sim signoff/sagharvest.toml lim_loop --corner C``, schematic, with the
       reference's present start-up and the bench's operating-point fix of
       doc/notes/limiter_loop.md, section 8): 60.18 degrees at tt, 58.60 at ss and 62.37 at ff,
       worst at 5 pF and 1 mA at each (met).
   * - 22
     - lim_loop broke the loop at the tap and left the reference's rail dependence closed (loop
       gain at DC -16.9 at ff).
     - limiter_pm measured on the wrong loop
     - The loop is broken at the shunt gate, and the bench prints the loop gain at DC; a grid
       point whose loop gain at DC is not positive leaves pm_deg unprinted, so the row fails.
     - lim_loop prints pm_loop_dc and loop_dc_min
     - Run (same runs as row 21): the loop gain at DC at the worst point is 804 at tt, 816 at ss
       and 780 at ff, and its lowest over the grid 27.8, 42.1 and 0.0046. At ff the lowest is at
       0.029 uA, where the below-limit bleed holds the gate at the edge of conduction.
   * - 23
     - The reference's start-up kick ends on a fixed vref level, not on the core's balance.
     - blocks ref_start_mismatch, ref_dip_recover
     - The kick stops on n1 and charges it, a rail-edge fill charges vref, dvgs and nbias, and
       ref_start and ref_dip load vref and nbias through the limiter and comparator
       (doc/notes/ref_beta.md, section 4).
     - ref_start with 30 samples, ref_dip, make crossings
     - Run (CI run of c917523, schematic): ref_start 8.7, 10.9 and 11.1 us at tt, ss and ff and
       20.0 us at worst over 90 samples (ss sample 23), met. ref_dip takes 10.8, 21.6 and 12.3 us
       and misses at ss (pending). ref_start is met at the four crossings (doc/notes/crossings.md).
   * - 24
     - The coarse clamp's diode stack spanned 1.33 to 1.87 V over the corners: 147 uA before ref_ok
       at ff and 2.007 V at ss_passives_low.
     - blocks clamp_gating; overstress
     - A threshold-difference detector (a standard-Vt against an lvt NMOS, 2/2 um) with an edge
       path for steep edges, enabled only until the hand-over ends (doc/notes/clamp_detect.md).
     - clamp_step at every corner and the four crossings
     - Run (``signoff sim``, schematic): clamp_step peaks at 1.811, 1.839 and 1.804 V at tt, ss
       and ff with 0.033 to 0.037 uA before ref_ok, and at 1.839, 1.804, 1.895 and 1.701 V at
       ss_high, ff_low, ss_passives_low and ff_passives_high with at most 0.037 uA (met). Ten
       samples at ss peaked at up to 1.893 V on the detector's first cell, outside CI.
   * - 25
     - At ref_ok the lead plate kicked the shunt gate: the rail fell to 0.86 V at ff, the switch
       closed at 17.3 us and vref read 2.28% off at ss.
     - blocks chain_vref_settle
     - The lead switch closes at ref_ok and three diode-connected shunt units hold the gate at the
       shunt's edge of conduction until the clamp lets go (doc/notes/limiter_handover.md).
     - chain_settle and main at every corner
     - Run (``signoff sim``, schematic control blocks): chain_settle's vref error from 20 us is
       0.19, 0.94 and 0.09% at tt, ss and ff, with rail peaks of 1.79, 1.81 and 1.78 V (met, on
       the detector's footer version). main at ff closes the switch 4.33 us after RF on, against
       17.3 us before (extracted core).
   * - 26
     - The lvt load switch leaks 739 nA with pg low at ff and 70 C, so a 1 uF store at -20 dBm and
       ff stops under the pg threshold.
     - blocks start-up at low input
     - Not built yet.
     - leakage bench at ff and 70 C; make sweeps' storage charge at ff
     - Not built (pending: storage_charge_ff, switch_leakage).
   * - 27
     - The photocell half of bias_residual_mv cannot fail.
     - a check that cannot fail
     - Not built yet.
     - a run with one photocell 30 mV off
     - Not built (pending: pv_residual_net).
   * - 28
     - The notes read Magic's met4-over-met3 capacitance under each MIM as bottom-plate capacitance.
     - misleads the notes
     - Not built yet.
     - none needed
     - Not built (pending: mim_overlap_notes).
   * - 29
     - layout/pex_diodes.py rewrites every diode without checking that it found the eight
       photocells.
     - a patch that cannot fail
     - Not built yet.
     - unit tests with seven and nine diodes
     - Not built (pending: pex_diodes_count).
   * - 30
     - The model's parasitic term re-splits the inductor loss by a mean factor.
     - degrades the model
     - Not built yet.
     - model_pce at every corner
     - Not built (pending: model_parasitic_term).
   * - 31
     - rail_step gave no value at ff: the step from -30 dBm stopped with a time step too small on
       the extracted core.
     - rail_step_peak unmeasured at ff
     - The stop is a Newton failure at NMOS body nodes near 0 V, brought on by the 18 fF of pb4 to
       vss; rail_step runs at reltol 1e-4 (doc/notes/rail_step.md).
     - rail_step at every corner
     - Run on the extracted core: 1.862 V at tt and 1.841 V at ss (met). At ff the run with the
       new clamp stops again near 0.82 us, at reltol 1e-4 and 1e-5, so ff gives no value
       (pending, rail_step_peak).
   * - 32
     - No mismatch sample runs on the whole chain or the limiter's transient rows.
     - mismatch not closed
     - Not built yet.
     - main, rail_0dbm and chain_settle over samples
     - Not built (pending: mismatch_conversion). lim_dc_rail holds 30 samples at every corner in
       CI.
   * - 38
     - The brown-out does not fail safe: pg and ref_ok ride the rail down and the switch stays
       closed.
     - blocks brown-out
     - Not built yet.
     - brown-out bench at every corner
     - Not built (pending: brownout).

5. Cases of the review of sections 9 and 10
===========================================

The fifth table lists the findings of the review of the second cut of the control blocks and of
the selectable bias strength (design-review finding numbers 33 to 37).

.. list-table::
   :header-rows: 1
   :widths: 4 28 10 24 16 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - This landing
   * - 33
     - SVC+PV keeps every rectifier device on when the carrier stops.
     - degrades hold-up
     - Not built yet.
     - RF-off rail current in both settings; the detector's fall time
     - Not built (pending: bias_strength).
   * - 34
     - The strong setting cannot be entered where it pays, and there is no single crossover.
     - blocks the mode's purpose
     - Not built yet.
     - the latch through a pg cycle and at power-on; make sweeps in both settings
     - Not built (pending: bias_strength).
   * - 35
     - A free mode change walks the gates for about 19 CPU minutes a corner.
     - blocks the CI aim
     - Not built yet.
     - CI time recorded
     - Not built (pending: bias_strength).
   * - 36
     - The compensation rule was taken at the wrong grid point; K/p peaks where the shunt's
       transconductance equals the rail's other conductance.
     - blocks limiter_pm
     - The OTA's tail follows the shunt current through a replica, so the integral gain follows
       the shunt's transconductance, with a floor of about 0.2 nA; the grid reaches 0.05 uA.
     - lim_loop over the extended grid
     - See finding 21. At 1 uF a scratch run at tt printed 67.3 degrees at 0.05 uA and 69 to 85
       degrees above it (doc/notes/limiter_loop.md).
   * - 37
     - A fixed replica on the lead plate kicks the rail at ss and 0 dBm or at ff's 1.23 V hand-over.
     - blocks the 1.9 V rows or the ff start-up
     - The lead switch closes at ref_ok while the clamp is still enabled, and the edge hold leaves
       the gate at the shunt's edge of conduction for the source's current.
     - chain_settle, clamp_step and main at every corner
     - See findings 24 and 25.

6. Case found after the reviews
===============================

The sixth table lists a failing case that a run after the reviews found.

.. list-table::
   :header-rows: 1
   :widths: 4 28 10 24 16 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - This landing
   * - D1
     - A 4 us carrier dropout at 0 dBm re-runs the hand-over and leaves the rail near 1.94 V.
     - overstress
     - Not mended (doc/notes/rail_dropout.md).
     - rail_dropout rows
     - 1.947 V at ff and 0 C, missed (run z_b16, extracted core).

7. Open points
==============

rail_step still stops at ff with a time step too small on the extracted core. ref_dip misses at ss.
The rail exceeds 1.9 V at 0 dBm after an RF dropout at fast process and 0 C (section 6).
The switch leakage, the brown-out, the residual and model items of section 4 and the selectable bias
strength are not built. Each of these stands in signoff/pending.
