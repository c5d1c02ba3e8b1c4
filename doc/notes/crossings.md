# Range crossings

## 1 Corners

The sign-off corners pair slow process with 0 C, the 0.8 V rail and high passives, and fast
process with 70 C, the 1.9 V rail and low passives. benches/crossings.toml adds the other crossings
that the ranges allow, and `make crossings` runs the shortest bench of each block at each of them,
one corner a call and without mismatch samples. signoff refuses a set of corners whose rails differ
for a bench that has no {vdd}, with the error that the deck never uses {vdd}, even where the row
gives a reason, so the target calls it once for each corner.

| Corner | Process | Rail | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_high | ss | 1.9 V | 0 C | high |
| ff_low | ff | 0.8 V | 70 C | low |
| ss_passives_low | ss | 0.8 V | 0 C | low |
| ff_passives_high | ff | 1.9 V | 70 C | high |

The rail only reaches the benches that hold one with a source (ref_start, iq). The rectifier
benches make their own rail.

## 2 Figures

The table gives the figures of `make crossings JOBS=2` with the cells of commit 2a54e3c, each read
from that corner's own printed line. rise_m10 simulates the extracted core, the
rest the schematic. The last column gives the row's limit.

| Figure | ss_high | ff_low | ss_passives_low | ff_passives_high | Limit |
|---|---|---|---|---|---|
| rise_m10 t_rise_us | 0.674 | 0.666 | 0.613 | 0.721 | at most 1 |
| rise_m10 t_rise_us at 70 C | 0.763 | 0.666 | 0.709 | 0.721 | at most 1 |
| isolator offset_max_mv | 12.42 | 7.91 | 12.42 | 7.91 | at most 20 |
| pv v_pv_mv | 361.9 | 57.2 | 361.9 | 57.2 | 20 to 500 |
| ref_start t_start_us | 21.01 | 5.77 | 26.66 | 20.96 | at most 20 |
| pg_dc vth_rise_v | 0.943 | 0.925 | 0.958 | 0.907 | 0.83 to 1.07 |
| pg_dc hyst_mv | 118.4 | 108.4 | 119.2 | 107.7 | 50 to 150 |
| pg_ramp t_close_us | 7.27 | 4.48 | 5.54 | 6.00 | at most 20 |
| clamp_step vrail_peak_v | 1.867 | 1.438 | 2.007 | 1.430 | at most 1.9 |
| clamp_step ishunt_pre_ok_ua | 0.035 | 147.3 | 0.035 | 178.6 | at most 1 |
| lim_loop pm_deg | 23.7 | 22.6 | 22.6 | 22.6 | at least 45 |
| iq iq_na at 1.2 V | 132.2 | 343.3 | 176.7 | 292.5 | at most 200, tt alone |
| lim_loop limiter_iq_na | 15.2 | 32.9 | 20.2 | 26.6 | at most 30, tt alone |

The rectifier core, its bias, the comparator and the switch hold their rows at every crossing.
iq and limiter_iq are budgets at the typical corner, so their figures at a fast and hot crossing
are leakage and not a miss.

## 3 Misses

Three rows missed at a crossing in that run.

- ref_start took 26.7 us at ss_passives_low, 21.0 us at ss_high and 21.0 us at ff_passives_high
  with the former start-up, whose stop on vref ended the kick early at 0.8 V and ss and late at the
  other corners. With the present start-up and the limiter's own loads (doc/notes/ref_beta.md,
  section 4), `signoff sim benches/crossings.toml ref_start ref_dip --corner C --samples 0` gives
  15.72, 9.97, 13.37 and 16.78 us at ss_high, ff_low, ss_passives_low and ff_passives_high (met),
  and ref_dip 16.14, 12.32, 18.16 and 17.25 us. The other blocks of the table were not rerun.
- clamp_step peaks at 2.007 V at ss_passives_low, on the 0.3 mA step. Its cause was not run down.
  A lower sink resistance needs more detector current for the same trip voltage, which points at
  the level detector's 10 MOhm res_xhigh_po sink.
- clamp_gating fails at ff_low and ff_passives_high as it does at ff, because the diode stack's
  threshold falls with fast and hot transistors (doc/notes/limiter_clamp.md).

With that first cut limiter_pm missed at every corner and every crossing (section 5 gives the present limiter).
No mismatch samples were run at the crossings.

## 4 Second cut of the limiter

The limiter's second cut and the clamp's threshold-difference detector were run at the four
crossings with `signoff sim benches/crossings.toml clamp_step iq --corner C --samples 0`, one corner
a call, on the schematic. The table gives each corner's own printed line.

| Figure | ss_high | ff_low | ss_passives_low | ff_passives_high | Limit |
|---|---|---|---|---|---|
| clamp_step vrail_peak_v | 1.839 | 1.804 | 1.895 | 1.701 | at most 1.9 |
| clamp_step ishunt_pre_ok_ua | 0.035 | 0.037 | 0.035 | 0.037 | at most 1 |
| clamp_step vclamp_hold_v | 1.811 | 1.763 | 1.795 | 1.757 | |
| iq iq_na at 1.2 V | 128.5 | 383.0 | 168.0 | 469.9 | at most 200, tt alone |

clamp_peak and clamp_gating now hold at every crossing, with 5 mV of margin at ss_passives_low.
lim_loop and the other blocks were not rerun at the crossings with these cells.

## 5 Limiter loop at the crossings

lim_loop was run at the four crossings with the limiter's second cut, the reference's present
start-up and the bench of doc/notes/limiter_loop.md, section 8, with
`signoff sim benches/crossings.toml lim_loop --corner C --samples 0`, one corner a call, on the
schematic. The table gives each corner's own printed line. lim_loop holds its rail with its own
Norton source and never uses {vdd}, so ss_high and ff_low repeat the ss and ff runs of
limiter_loop.md, section 8, figure for figure.

| Figure | ss_high | ff_low | ss_passives_low | ff_passives_high | Limit |
|---|---|---|---|---|---|
| pm_deg | 58.60 | 62.37 | 59.64 | 60.74 | at least 45 |
| worst point | 5 pF, 1 mA | 5 pF, 1 mA | 1 uF, 0.050 uA | 5 pF, 1 mA | |
| lowest DC loop gain of the grid | 42.1 | 0.0046 | 42.9 | 0.0058 | |
| bad_points | 0 | 0 | 0 | 0 | |
| limiter_iq_na | 1.34 | 15.28 | 1.79 | 14.43 | at most 30, tt alone |

limiter_pm holds at every crossing. No transient fallback was taken in these runs (their logs hold
no "Transient op" line).

