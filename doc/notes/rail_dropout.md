# Rail after a carrier dropout at 0 dBm

## 1 Testbench and row

benches/rail_dropout.sp runs the whole chain (sagharvest, extracted rect_core, every control block
as its schematic) from RF on at 0 dBm and 3 W/m², with 10 pF || 1 MOhm on vrail and 1 pF || 1 MOhm
on vsw. Once pg has stayed above 0.8 of the rail for 4 us, the carrier stops with an edge of 20
periods, stays off for 4 us and returns with an edge of 20 periods, and the run ends 4 us later. It
prints the rail peak after the return (vrail_peak_return_v), and beside it the time of the drop
(t_drop_us), the rail before the drop and at its lowest, and the rail, t_lim less vref and the shunt
gate at the end. Two bench clocks made of behavioural current sources and 1 pF capacitors time the
drop from pg, so the drop comes 4 us after pg at every corner; a run in which pg has not been high
for 4 us by 30 us, or which ends before the 4 us after the return, prints no figure.

The carrier is resolved at 16 points a cycle. At 24 points the run at tt did not finish within the
30-minute time-out of `signoff sim` on a machine shared with other runs (run z_f3_do), because pg
rises only some 10 us after RF on at tt (section 5). With the present cell at ff and 0 C the peak
after the return was 1.9434 V at 32 points a cycle (run z_b32_ff0), 1.9427 V at 24 points (run
z_base_ff0) and 1.9469 V at 16 points (run z_b16), and the run took 8.7 minutes at 16 points with
five runs on the machine.

The standby operating point goes straight to gmin stepping. The direct iteration fails at every
corner, and at ss it overflowed the body expression of the clamp detector's res_xhigh_po sink on the
way, an error line that `signoff sim` counts as a run with no value (run z_b16).

The rows rail_dropout_peak (tt and ss) and rail_dropout_peak_ff_cold (ff at 0 C) of
signoff/sagharvest.toml hold the peak to at most 1.9 V, the rail range of the specification. The run
at ff and 70 C had not finished after the 30-minute time-out of `signoff sim`, alone on the machine
for its last 13 minutes (run z_b16), so the fast case is held at 0 C, where the fault is.

## 2 Figures

The table gives the bench on the present cells (extracted core, schematic control blocks), each
corner from its own run.log: `signoff sim signoff/sagharvest.toml rail_dropout --corner tt,ss` (run
z_fin) and `--corner ff --at temp=0` (run z_fin0). Run z_b16, the same bench before its operating
point skipped the direct iteration, gave the same figures at tt and at ff and 0 C.

| Figure | tt | ss | ff, 0 C |
|---|---|---|---|
| t_drop_us, pg high at | 14.78 us | 7.66 us | 6.24 us |
| rail_before_v | 1.380 V | 1.383 V | 1.531 V |
| rail_drop_min_v | 0.722 V | 0.742 V | 0.794 V |
| vrail_peak_return_v (limit 1.9 V) | 1.8165 V | 1.5631 V | 1.9469 V |
| rail_end_v, 4 us after the return | 1.816 V | 1.387 V | 1.945 V |
| lim_err_end_mv, t_lim less vref at the end | -32.8 mV | -134.2 mV | +29.4 mV |
| gate_end_v | 0.669 V | 0.736 V | 0.648 V |

So the row misses at ff and 0 C, the case of the fault, and is met at tt and ss. At tt the rail ends
0.44 V above its level before the drop, with vref still 18% high (0.560 V against 0.475 V), so t_lim
less vref reads negative while the rail sits above the limit, and the margin there comes from vref's
overshoot and not from the loop. On the return pg falls with ref_ok and the switched rail is at 0 V
from 0.11 to 1.58 us after the return at tt, 0.12 to 0.49 us at ss and 0.10 to 0.64 us at ff and 0 C
(read from the waveforms of run z_b16).

## 3 Cause

A scratch deck (raw ngspice, not kept) puts the control chain of benches/controls.inc on the 0 dBm
Norton fit of rail_0dbm.sp (114 uA, 175 kOhm), switched off without a sink for 4 us after 12 us,
with the same loads. It gave a rail peak after the return of 1.841 V at tt, 1.596 V at ss, 1.811 V
at ff and 1.938 V at ff and 0 C, against 1.387, 1.396, 1.438 and 1.546 V before the drop, so it
shows the same fault as the whole chain at a few seconds a run. At ff and 0 C:

- During the dropout ref_ok stays high, at the rail, and the lead capacitor takes the shunt gate
  down with the rail: the rail falls from 1.546 to 0.722 V and the gate from 0.662 to -0.156 V. vref
  sags from 0.475 to 0.354 V.
- On the return the rail rises at some 6 V/us. kick and fill, lifted through their capacitors to
  0.59 and 0.60 V, pull ref_ok low from 16.12 to 16.18 us. The limiter runs its hand-over again: the
  holds take the gate to 0.05 V and the lead switch opens. The coarse clamp's detector does not fire
  (fire at most 0.21 V) while the rail goes from 1.44 to 1.79 V.
- ref_ok returns at a rail of 1.83 V. The lead switch closes with its plate at 1.18 V, the edge hold
  then lands the gate at 0.645 V, and the rail reaches 1.933 V 0.1 us later.
- The re-run start-up has taken vref to 0.655 V (+38% on its 0.475 V) by 16.5 us, so the limit sits
  near 2.2 V for the first microseconds. When vref has come back (0.484 V at 30 us) t_lim is 86 mV
  above it, but the OTA's nanoamperes move a gate whose rail follows it through the 10 pF lead
  capacitor (an integral gain of some 300 s^-1 at 0 dBm, doc/notes/limiter_loop.md, section 2), and
  the gate moves by under 1 mV in 14 us. The rail stays at 1.937 V.

With ref_ok replaced, at the limiter's input only, by a behavioural copy that stays high after 10
us, the same deck returns the rail to its level before the drop: peaks of 1.407, 1.412, 1.462 and
1.558 V at tt, ss, ff and ff at 0 C. The gate follows the rail down through the lead capacitor and
back up with it, and the lead path holds the rail where it was. The re-run hand-over is thus the
cause of the overshoot, and a limiter that ignores a fall of ref_ok shorter than about a microsecond
mends it.

## 4 Attempts

Every attempt below reads ref_ok in the limiter's hand-over through a node okl that follows ref_ok
up at once and falls only after a delay. Each fixed the dropout on the Norton deck at every corner
(peaks within 0.02 V of the rail before the drop), and each failed a row that holds without it. None
is in the cell. The iq figures are raw ngspice on the deck that `signoff sim` writes for iq at tt,
unless a run is named.

| # | okl discharge and okb | Dropout (Norton, tt / ff 0 C) | Row it failed |
|---|---|---|---|
| 1 | RC of 10 MOhm and 30 fF on ref_ok (behavioural) | 2.505 / 2.481 V | the row itself: ref_ok stayed low for longer than the filter's 0.3 us, and the filter delayed the hand-over |
| 2 | three I_units of their own on nbias into 50 fF, fast okb inverter | 1.342 / 1.547 V | iq 208.07 nA at tt; lim_loop at tt found no margin, its onset point on a false state at a -0.82 V rail (signoff sim, run z_d1_ctl_tt) |
| 3 | one I_unit of its own on nbias into 20 fF, okb inverter as before | 1.388 / 1.555 V | ref_start_mismatch 20.05 us at ss sample 23 (signoff sim, run z_vb_mc); iq 198.3 nA |
| 4 | the bleed's sink of one I_unit, filter outside limiter_drive | 1.407 / 1.560 V | iq 200.48 nA |
| 5 | as 4, with the lead plate's keeper 0.42/0.15 | 1.361 / 1.724 V | clamp_gating 223 uA at ff and lim_dc_rail 1.935 V at ss sample 29 (signoff sim, run z_k1_ctl); iq 150.2 nA |
| 6 | the bleed's sink inside limiter_drive, 20 fF, okn pull-up 1/0.5 | 1.405 / 1.558 V | ref_start_mismatch 20.056 us at ss sample 23 (signoff sim, run z_f3_ctl); in the same run iq 197.54 nA at tt and every other control row as without it, ref_dip_recover missed at ss (21.61 us) as before |
| 7 | as 6, okb as the NOR of ref_ok and okl | not run | iq 202.8 nA, ref_start_mismatch 20.055 us |
| 8 | as 6, okl set only once the hand-over is done (okd low) | 1.408 / 1.558 V | iq 205.9 nA, ref_start_mismatch 20.074 us (raw ngspice, ss sample 23) |

Attempt 6 is the best cut: okb rises 1.8 us after ref_ok falls on a 1.6 V rail at tt (1.4 us at ff,
2.4 us at ss, a scratch deck with the limiter alone), and on the whole chain (signoff sim, run
z_f3_do, 24 points a cycle) it gave rail peaks after the return of 1.391 V at ss, 1.428 V at ff and
1.541 V at ff and 0 C, against 1.943 V at ff and 0 C without it (run z_base_ff0, the same bench).
Its run at tt did not finish within the time-out on that loaded machine. Its cell is not kept:
ref_start_mismatch holds with 0.03 us in hand at ss sample 23 (19.968 us), and moved to 20.056 us.

Two rows sit within the spread that such changes give. Over thirteen sizes of attempt 6's capacitors
and devices, ref_start at ss sample 23 ran from 19.91 to 20.14 us and iq at tt from 195.5 to 206.4
nA, without a trend that a size could follow: a larger okl capacitor lowered iq and mostly raised
the start-up time. The iq deck with zero-volt ammeters in each block's supply gave 207.4 nA for
attempt 6's cell against 197.6 nA without them, and 195.3 nA for the present cell either way. A fix
of the dropout thus needs iq and the reference's start-up to hold with margin first: iq through the
lead kick (signoff/pending: limiter_lead_kick), whose gate is still bleeding down in iq's window,
and the reference through the tail of its start-up, which passes the 1% band at some 0.7 mV/us at
ss.

lim_loop also changed its operating points with each attempt. Its grid points are found by gmin
stepping, and with the cells of attempts 2 to 6 some points at tt landed on a state with the rail
near -0.8 V, which a current source into the rail cannot give, or printed an overflow of a
res_xhigh_po body at ss. Gmin stepping for the two quiescent points and source stepping alone from
the onset point on found every point at tt, ss and ff for attempt 6 (59.06 degrees at ss, its
worst); source stepping alone failed the quiescent point at ff. benches/lim_loop.sp is unchanged.

## 5 Findings of these runs

- Longer dropouts overshoot with the cell as it is and with attempt 6. On the Norton deck with the
  present cell, 8 us off gave peaks of 1.903 V at tt, 2.157 V at ss, 1.751 V at ff and 1.885 V at ff
  and 0 C, and 20 us off 1.991, 2.044, 1.877 and 1.972 V. Attempt 6 gave 1.909, 2.177, 1.760 and
  1.886 V, and 1.585, 1.634, 1.614 and 1.795 V after 6 us off; up to 5 us it returned the rail to
  its level before the drop.
- On the return ref_ok falls for some 0.08 us and pg with it, and vref overshoots (to 0.664 V at tt,
  0.554 V at ss and 0.641 V at ff and 0 C, run z_b16), so pg stays low, and the switched rail at 0
  V, for 0.37 to 1.47 us (section 2).
- From RF on at 0 dBm at tt the rail passes 1.5 V before ref_ok. At the hand-over (ref_ok high by
  0.5 us) it falls to 0.76 V and the shunt gate is left at 0.71 V, which holds the rail at 0.76 to
  1.01 V until 9 us while the gate falls by some 3 mV/us. pg rises 10.8 us after RF on, against 2.2
  us at ff and 0 C and 3.7 us at ss (run z_b16). No row covers the start-up at 0 dBm.
