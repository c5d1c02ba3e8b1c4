=============================
sagharvest design review
=============================

1. Findings
===========

The plan was reviewed before design work by reviewers who had no part in it, and again later for
the cases of section 2. Each finding below is a failing case worked through the plan, the change it
caused, and the test or run that covers it. The last column says what the present landing ran and
what it showed. Figures are from the schematic unless a row says otherwise, and from
``signoff sim`` runs of the named bench at the named corner.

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
     - Run in CI. The -15 dBm bench at ss and 70 C does not reach a steady state (section 3);
       the row is pending.
   * - 2
     - A single diode-connected isolator rectifies the gate swing and shifts the gate DC by
       80 to 240 mV.
     - blocks pce_m15, pce_m5
     - Anti-parallel pair of long diode-connected PMOS in one nwell tied to the bias node.
     - isolator bench at every corner and both crossings, offset at most 20 mV
     - Run: worst offset 12.9 mV over tt, ss, ff, ss at 70 C and ff at 0 C.
   * - 3
     - The steady-state benches could neither find nor check the bias nodes, whose time constants
       are milliseconds.
     - blocks every conversion row
     - benches/steady.inc starts the photocells at their open-circuit voltage and moves each gate
       to the shift that nulls its isolator current, found from the isolator's I-V table and the
       gate waveform; bias_residual_mv is held to 5 mV.
     - rows \*_residual; pce_m15 started 30 mV off
     - Rows run in CI and miss (17 to 57 mV at tt), so they are pending. The 30 mV start test
       was not run.
   * - 4
     - At RF on the bias networks could not follow the stage levels, and a start from 0 V could
       stall.
     - blocks rise_m10, function
     - Hold capacitor on every photocell, each Cg returned to the opposite internal node, RF on
       from the standby state.
     - rise_m10 and main from standby, printing the worst gate-bias error at 1 us
     - rise_m10 runs in CI (0.58 us at tt) and prints gate_bias_err_mv.
   * - 5
     - Nothing carried "reference valid", so an OTA with tail current and a low vref pulls the
       rail down.
     - blocks function
     - ref_beta has ref_ok, which gates the precise limiter loop and pg.
     - main printing t_ref_ok_us and t_pg_us; clamp_step printing the shunt current before ref_ok
     - Run in CI; see the pending list for the figures.
   * - 6
     - The limiter was off for microseconds after RF on, and the rail passes 1.9 V.
     - overstress
     - Coarse clamp without the reference; rows rail_peak and rail_step_peak.
     - main and rail_step at every corner
     - Run in CI; see the pending list.
   * - 7
     - The precise loop's two poles cross between the on-chip smoothing and 1 uF, where the phase
       margin falls below 25 degrees.
     - blocks limiter_pm
     - Lead RC from the rail to the shunt gate inside the limiter; lim_loop grids 17 rail
       capacitances and 10 shunt currents.
     - lim_loop at every corner, at least 45 degrees
     - Run in CI.
   * - 8
     - pg_rise and pg_hyst could not run at corners with different vdd.
     - blocks pg rows
     - The rows give the reason that the rail is the bench's own sweep.
     - pg_dc at three corners and 30 samples
     - Run in CI.
   * - 9
     - A photocell entered in the wrong units shows about 0.7 V.
     - blocks every RF row
     - Photocells are entered as area=49 perim=28 rs_int=0.
     - pv bench at three corners
     - Run: 242 mV at tt, 361 mV at ss, 57 mV at ff. Schematic against extracted is not run,
       since the core is not drawn yet.
   * - 10
     - The power-good budget had no line for the reference's own mismatch.
     - blocks pg_rise
     - Mirrors of 64 um2, NMOS units of 20 um2, temperature-corrected vref.
     - pg_dc with 30 samples at three corners, printing vref
     - Run in CI.
   * - 11
     - CPU time of the whole-chain run.
     - degrades margin
     - main stops at its event, capped at 22 us.
     - run times from the first full sign-off run
     - See doc/notes/run_times.md.

2. Cases of the second review
=============================

The second table lists the cases found later, with the run each needed.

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
     - Run in CI. The reference restarts in both cases at every corner; the dip recovery time
       misses its 20 us row (pending).
   * - R2
     - A conversion row can pass on a gate bias that is not the steady state.
     - blocks conversion rows
     - Every steady-state bench prints bias_residual_mv, held by rows of their own to 5 mV.
     - rows \*_residual
     - Run in CI; they miss and stand in the pending list, so no conversion figure is taken as
       signed off.
   * - R3
     - A 20 ns clamp cannot hold 1.9 V on a 0 dBm step with the on-chip smoothing alone.
     - overstress
     - Clamp sized from the step slope; rail_step held to 1.9 V at every corner.
     - rail_step and clamp_step rows
     - Run in CI; see the pending list.
   * - R4
     - pg_ramp could time the switch from its own late decision.
     - blocks pg_switch
     - pg_ramp measures from the ramp's crossing of the static threshold that a quasi-static sweep
       of the same circuit finds in the same deck.
     - pg_ramp; a delayed comparator in a scratch copy
     - Run: a 0.3 pF load added to the comparator's first stage raised t_close_us from 13.8 to
       25.4 us at tt.

3. Open points
==============

The steady-state procedure of benches/steady.inc leaves gate residuals of 17 to 57 mV at the
typical corner, and at ss and 70 C its passes drive the rail down until the rectifier stops
(doc/notes/steady_state.md). Until that is mended, the conversion figures are the state of a 2 us
settle from the estimate and not a proven steady state.
