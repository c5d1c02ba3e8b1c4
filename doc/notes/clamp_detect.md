# Coarse clamp detector

## 1 Design

cells/clamp_detect.spice holds the level detector of the limiter's coarse clamp. It works while
ref_ok is low and drives the existing gate pull-up (xpen, xpsw, xpull) through the limiter's trip
stage. The table gives its ports.

| Port | Direction | Function |
|---|---|---|
| vdd | supply | the rail |
| vss | supply | ground |
| en | in | high while the clamp is enabled (the limiter's okd, high until the hand-over ends) |
| trip | out | low below the level and while en is low, rising towards vdd above it |

The level comes from a threshold difference. A 25 MOhm res_xhigh_po divider puts two taps on the
gates of a standard-threshold and a low-threshold NMOS of the same size (2/2 um), whose currents
are compared by a PMOS mirror. The currents balance where the tap difference equals the difference
of the two thresholds, which is flat over the corners at L of 2 um or more. MIM capacitors across
the divider legs keep the tap ratio on fast edges. The comparator output and en feed a NAND, and a
long PMOS on its output injects current into trip above the level.

The comparator alone is too slow for a steep edge, because its input is only some 7% of the rail. A
26 fF capacitor from the rail into trip, against a 7.4 MOhm sink, therefore lifts trip in
proportion to the rail's slew. trip drives a wide NMOS against a weak PMOS load in the limiter
(xtrip 32/0.15 um, xtload 0.42/4 um), so the pull-up follows trip in proportion, as in the first
cut's detector. The edge path acts on every steep edge, and the comparator sets the level on slow
ones. A header on en feeds the divider, so once the clamp is disabled the divider rests at vss
through its own legs and the pair carries no current, and an inverter on en holds trip low.

In the limiter, en is okd, the inverse of okbb. It stays high through the limiter's edge hold,
some 0.3 us after ref_ok rises (limiter_handover.md), so the clamp still acts while the loop takes
over. The first version of this cell took en from okb and had a footer in place of the header. With
the footer the disabled divider floated at the rail, and the operating points of lim_loop at ss and
ff overflowed the res_xhigh_po body model of the sink (section 6).

## 2 Figures

The table gives clamp_step from `signoff sim signoff/sagharvest.toml clamp_step --corner C` and,
for the four range crossings, `signoff sim benches/crossings.toml clamp_step --corner C --samples
0`, each read from that corner's own run log. The limiter and ref_beta are schematic.

| Figure | Limit | tt | ss | ff | ss_high | ff_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|---|---|---|
| vrail_peak_v (V) | at most 1.9 | 1.806 | 1.804 | 1.759 | 1.804 | 1.759 | 1.870 | 1.508 |
| ishunt_pre_ok_ua (uA) | at most 1 | 0.032 | 0.035 | 0.036 | 0.035 | 0.036 | 0.035 | 0.036 |
| vclamp_hold_v (V) | | 1.749 | 1.732 | 1.761 | 1.732 | 1.761 | 1.753 | 1.743 |
| t_act_ns (ns) | | 3.44 | 4.12 | 2.52 | 4.12 | 2.52 | 4.52 | 2.25 |
| idet_0v7_na (nA) | | 21.7 | 18.8 | 27.2 | 18.8 | 27.2 | 25.4 | 20.6 |
| idet_1v0_na (nA) | | 33.4 | 27.3 | 51.9 | 27.3 | 51.9 | 36.8 | 42.5 |
| idet_1v3_na (nA) | | 77.2 | 45.2 | 194 | 45.2 | 194 | 57.5 | 181 |
| vrail_final_v (V) | | 1.221 | 1.119 | 1.361 | 1.119 | 1.361 | 1.106 | 1.125 |

vclamp_hold_v is the rail at which the shunt passes 10 uA on a ramp to 2.2 V in 5 us with ref_ok
held low, so it is the comparator's level. t_act_ns runs from the 1 mA copy's rail passing 1 V to
the shunt gate passing 0.5 V. idet is the detector's own current with en high, from a DC sweep of a
bare instance. ss_high and ff_low give the same figures as ss and ff, because clamp_step holds no
rail with a source. The first cut gave 1.647, 1.867 and 1.438 V of peak and 0.034, 0.035 and 147 uA
before ref_ok at tt, ss and ff, and 2.007 V of peak at ss_passives_low.

The other benches that hold the limiter gave the following, from `signoff sim
signoff/sagharvest.toml BENCH --corner C` (rail_step with `-j 1`, lim_dc with `--samples 30 -j 2`).
main, rail_0dbm and rail_step simulate the extracted core, and every control block is schematic.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| rail_step vrail_peak_v (V) | at most 1.9 | not run | 1.822 | not run |
| chain_settle vrail_peak_v (V) | at most 1.9 | 1.792 | 1.796 | 1.777 |
| chain_settle vref_err_pct (%) | at most 2 | 1.64 | 2.26 | 1.51 |
| chain_settle step_peak_v (V) | at most 1.9 | 1.318 | 1.497 | 1.049 |
| chain_settle t_on_0dbm_us (us) | | 7.08 | 8.70 | 3.05 |
| chain_settle t_on_m10_us (us) | | 4.32 | 4.08 | 8.41 |
| main t_on_us (us) | at most 21 | 5.34 | 4.83 | 16.05 |
| main vrail_peak_v (V) | at most 1.9 | 1.440 | 1.539 | 1.239 |
| rail_0dbm vrail_max_v (V) | at most 1.9 | not run | 1.679 | not run |
| lim_loop limiter_iq_na (nA) | at most 30 | 19.14 | not run | not run |
| lim_dc vrail_v, worst of 30 samples (V) | at most 1.9 | 1.778 | 1.820 | 1.741 |
| iq iq_na at 1.2 V (nA) | at most 200 | 160.1 | not run | not run |

main, rail_0dbm, lim_dc and iq ran on commit 0ac64d7, whose detector had a 1/1 um mirror, and were
not rerun after the mirror became 2/2 um. The other figures are from commit f217013. main on the
first cut gave 5.39, 4.82 and 17.32 us and a rail peak of 1.44, 1.54 and 1.23 V at tt, ss and ff in
the sign-off run of commit ad3a03d, so the whole chain at -10 dBm is unchanged at tt and ss and
closes the switch 1.3 us earlier at ff. rail_step at ss gave 1.803, 1.803 and 1.822 V from standby,
-30 dBm and -15 dBm and 1.800 V with 10 pF of storage, against 1.921 V before. The same
chain_settle command on the first cut's limiter (commit d08f063) gave a rail peak of 1.665, 1.879
and 1.613 V, a vref error of 1.59, 2.28 and 2.02%, and t_on_0dbm_us of 3.04, 3.16 and 4.48 us at
tt, ss and ff.

## 3 Failure: the level under mismatch

`signoff sim signoff/sagharvest.toml clamp_step --corner C --samples 10 -j 2` gave the following,
each from its sample's own run log. The row lines of that command give the nominal run alone. The
first column is the detector with a 1/1 um mirror (commit 0ac64d7), the others the present 2/2 um
mirror.

| Figure | Limit | ss, 1/1 um mirror | ss | ff, samples 1 to 7 |
|---|---|---|---|---|
| vrail_peak_v (V) | at most 1.9 | 1.768 to 1.926 (sample 5) | 1.803 to 1.893 (sample 5) | 1.749 to 1.781 |
| ishunt_pre_ok_ua (uA) | at most 1 | 0.035, and 1131 at sample 3 | 0.035 | 0.034 to 0.039 |
| vclamp_hold_v (V) | | 1.571 to 1.802 | 1.664 to 1.792 | 1.663 to 1.834 |

The level spreads because the comparator sees only some 7% of the rail, so millivolts of threshold
mismatch in the 2/2 um pair and the mirror move it by tens of millivolts of rail. Each limiter copy
of the bench draws its own mismatch, so at ss sample 3 with the 1/1 um mirror the gating copy's
detector sat below the 1.5 V at which its ramp is held, and the clamp took the shunt fully on. The
2/2 um mirror narrowed the spread and mended that sample, at the price of about 30 mV of nominal
peak. A scratch version with a 4/4 um pair, a 2/2 um mirror and four times the divider capacitance
raised the nominal peak to 2.10 V at ss and 2.39 V at ss_passives_low, so a larger pair needs the
divider and edge path set again. The ff run was stopped after seven of its ten samples at the end
of the work. Ten samples are too few to close the level over mismatch.

## 4 Failure: a logic-level fast path

The first version OR-ed a digital fast path into trip. An NMOS pair gated by a dV/dt node and by a
capacitive half of the rail pulled a node low, and a NAND gave trip. With a 0.42/2 um standard PMOS
as that node's load, the load was off below about 0.7 V of rail, trip followed the rail, and
`signoff sim signoff/sagharvest.toml clamp_step --corner ff` gave 104 uA before ref_ok and a peak
of 1.935 V. A low-threshold load removed the gating miss (0.029 uA at ff), but the same command
gave a peak of 2.021 V at ff and 2.018 V at ss.

A saved scratch run of the 1 mA copy at ff showed why. Each firing switched the pull-up fully, the
shunt gate reached 0.9 to 1.35 V, and the rail fell from about 1.5 V to 0.8 to 1.0 V within some
nanoseconds. The strong hold then dumped the gate, and the rail climbed again at the source's full
slew. The clamp ran as a relaxation oscillator, and after a few cycles the comparator output, which
had been charged during an event, stayed high at a 0.9 V rail, where the pair carries only
nanoamperes. A 2/0.15 um pull-up in place of 8/0.15 gave 1.994 V at ss and 1.982 V at ff, and a
faster bleed of the half-rail node gave 1.956 V at ss and 1.998 V at ff (signoff sim, schematic).

The fix is the proportional edge path of section 1. The logic and its fast path were removed, the
pull-up is again 8/0.15 um, and the limiter's trip stage is a ratioed NMOS and PMOS instead of an
inverter.

## 5 Open points

After the first steep edge the clamp holds the shunt gate near 0.8 V while the edge path's node
decays, so the rail sits near 1.0 to 1.5 V until ref_ok instead of at the comparator's level
(scratch runs of clamp_step's 0.3 and 1 mA copies, 250 to 450 ns). The final rail of clamp_step is
therefore lower than the first cut's 1.614 and 1.717 V at tt and ss, and chain_settle's 0 dBm copy
closes the switch later at tt and ss. The chain_vref_settle row still misses at ss (2.26%, first
cut 2.28%) and is met at ff (1.51%, first cut 2.02%). In scratch runs, a stronger trip load or a
smaller xtrip lowered the held rail further and raised the peak, and a larger edge capacitor on a
smaller sink raised the peak at ff to 1.97 V. A held rail at the level needs the comparator to act
within a few nanoseconds, which its 7% share of the rail does not allow at these currents.

`python3 scripts/area_estimate.py clamp_detect` estimates the cell at 5186 um², of which the
res_xhigh_po divider and sink are 1993 um² of drawn body. The script stops at the limiter's xdetect
line, because it has no area rule for a subcircuit instance, and its default block list does not
name clamp_detect.

Mismatch samples were run on clamp_step at ss and ff alone (section 3), and none on chain_settle or
main. rail_step and rail_0dbm were run at ss alone, and the pg and ref benches were not rerun with
this limiter.

## 6 Failure: operating points with the detector disabled

In the limiter the detector is enabled by okd, which stays high until the edge hold ends. With
the first cell's footer, a disabled divider floated at the rail through its legs, and in
`signoff sim signoff/sagharvest.toml lim_loop --corner ss` and `--corner ff` the gmin stepping of
the operating points overflowed the res_xhigh_po body model of the sink (xrsink). The divider is
now fed by a 1/0.15 PMOS header on enb, so it rests at vss once disabled. With it, clamp_step from
`signoff sim signoff/sagharvest.toml clamp_step --corner C` on the merged schematic gives a peak of
1.811, 1.839 and 1.804 V and 0.033, 0.035 and 0.037 uA before ref_ok at tt, ss and ff, and
`signoff sim benches/crossings.toml clamp_step --corner C --samples 0` gives 1.839, 1.804, 1.895
and 1.701 V at ss_high, ff_low, ss_passives_low and ff_passives_high, with at most 0.037 uA. The
lim_loop operating points still needed guesses in the deck (limiter_loop.md, section 7).
