# ref_beta start-up, ref_ok and matching

## 1 Design

The reference is a weak-inversion beta multiplier with an NMOS ratio of 8 and a res_high_po
degeneration resistor of 8 units (6.8 MOhm) that sets the unit current of 10 nA. vref is the
Thevenin sum of two parts: a share of the gate voltage of a separate nfet_01v8 diode (CTAT) through
the upper and lower legs of the summing network (9 and 30 units), and four times the unit current
(PTAT) injected into the same network. The summing network uses 425 um units, half the resistance
of the 850 um network it replaces, so the injection has four copies and the CTAT diode (two units)
takes a whole unit current. The resistors are all res_high_po, so the ratios cancel the sheet
resistance and its temperature coefficient.

Every PMOS of the mirror is a pfet_01v8_lvt unit of 2/4 um (8 um²) with 6.8 MOhm of res_high_po in
its source, as long as the core resistor, so each unit drops the core's 70 mV. The degeneration cuts
the current error of a threshold offset by about three without adding gate capacitance on gp. The
resistor bodies are tied to the rail. The NMOS pair keeps its units of 2.83/3.54 um (10 um²).

The start-up is unchanged in kind. A rail edge lifts the kick node through a MIM capacitor, an
injector on gp pulls the mirror on, and a stop device on vref discharges kick. The stop is now a
weak 0.42/1.5 um low-threshold NMOS, because the four injection copies bring vref up before the core
current has built up, and the former 2/1 um stop ended the kick at ss with the core near a third
of its current.

## 2 Figures

The table gives the figures of the present design from the schematic. pg_dc and ref_start come from
`signoff sim signoff/sagharvest.toml pg_dc ref_start --samples 30` (each corner's nominal run and its
30 samples), pg_ramp, ref_dip and ref_slow from `signoff sim signoff/sagharvest.toml pg_ramp ref_dip
ref_slow --corner tt,ss,ff`, and iq from `signoff sim signoff/sagharvest.toml iq`. Single values were
read from that corner's own run log, the sigma from the mismatch line that the command prints for
each corner, and the 3-sigma bound from spec/values.csv of the same run.

| Figure | tt | ss | ff |
|---|---|---|---|
| ref_start t_start_us, nominal (limit 20) | 17.4 | 13.2 | 15.0 |
| ref_start t_start_us, worst of 30 samples | 19.8 (sample 23) | 21.8 (sample 29) | 16.1 (sample 23) |
| ref_start t_ref_ok_us, nominal | 1.65 | 5.19 | 1.00 |
| ref_start final vref (V), nominal | 0.472 | 0.462 | 0.478 |
| pg_dc vref sigma over 30 samples (mV) | 10.0 | 11.8 | 8.9 |
| pg_dc vth_rise_v, mean less 3 sigma (V, limit 0.83) | 0.863 | 0.854 | 0.861 |
| ref_dip t_recover_us (limit 20) | 19.3 | 28.2 | 14.9 |
| ref_slow vref_err_pct (limit 1) | 0.000 | 0.0003 | 0.0022 |
| iq iq_na at 1.2 V (limit 200) | 160.0 | not run | not run |

The previous design (commit 2e88302) gave a vref sigma of 18.6, 21.1 and 17.4 mV at tt, ss and ff
over the same samples (`signoff sim signoff/sagharvest.toml pg_dc pg_ramp --corner tt,ss,ff` on that
commit) and 13.6 us in ref_start at tt (`signoff sim signoff/sagharvest.toml ref_start --corner tt`).
Its other figures (11.8 and 15.6 us in ref_start at ss and ff, 41.1 us in ref_dip at ss, 139.7 nA in
iq) are those of the former version of this note and of the README, not rerun here. The extra 20 nA
of iq is the two added injection copies and the doubled diode current.

## 3 Matching

pfet_01v8_lvt has a threshold mismatch of about 10.9 mV·um, and in weak inversion a mirror error of
1 mV moves vref by about 3.4 mV through the PTAT current, so the vref copies and the core pair set the
spread. Source degeneration by the core's 70 mV lowers that sensitivity by about three. Larger
undegenerated units were tried first: 18 um² units with degeneration gave 7.4 mV at tt but a
start-up of 35, 52 and 27 us at tt, ss and ff, and 8 um² units with only 1.7 MOhm of degeneration
gave back the old 18 mV. A degeneration of 5 units (4.3 MOhm) with a 0.42/2 um stop met the
start-up row under mismatch with no margin (19.998 us at ss sample 23) but left vref at 14.9 mV at
ss and the 3-sigma threshold at 0.8325 V, so the 8-unit degeneration was kept.

The specification's budget of 8 mV at 3 sigma for vref mismatch is not met. The 3-sigma row of the
rising threshold (pg_rise_3sigma, 0.83 to 1.07 V) holds with 24 mV in hand at ss.

## 4 Start-up

Three time constants set the start-up. The gp node settles with its gate capacitance over the
degenerated gm of the mirror, the n1 node carries the nine NMOS gates of the pair, and vref sees
about 9 MOhm in the former network against the body capacitance of the resistor chains and the
gates of the limiter, the comparator and the ref_ok detector. The degeneration slowed gp by about
three. Halving the summing network with twice the current lowered both its resistance and its
body capacitance, which brought the nominal start-up back under 20 us at every corner.

The row of the project's own ref_start_mismatch (30 samples, every corner) misses at ss in 6 of 30
samples (20.3 to 21.8 us), with every tt and ff sample met. In the worst sample the kick ends on the
fixed vref level of the stop device while the core current is still 4% low, and the core then
creeps up on a time constant of about 5 us. A stop that tracks the core current, or a faster core
loop (fewer gates on n1), is the next step. A stop on the inverted ref_ok detector node was tried
and gave 95 and 83 us at tt and ss.

## 5 vref overshoot on a rail overshoot

In the whole chain at -10 dBm the rail rises to about 2.07 V before the limiter pulls it back, and
vref overshoots. A reference-only check shows where it comes from. It drives pg_ramp's circuit
(reference, divider, comparator, switch and the limiter's inputs) from 0 V to 2.07 V in 4 us, holds
it to 8 us, and brings it down to 1.6 V over 10 us. The figures come from scratch ngspice runs of the
schematic with each corner's model header, not from a sign-off bench.

| Design | Corner | vref peak over final | Last time outside 2% | Error from 20 us on |
|---|---|---|---|---|
| 2e88302 | tt | 26.9% | 22.7 us | 2.6% |
| 2e88302 | ss | 24.8% | 26.5 us | 3.6% |
| 2e88302 | ff | 28.2% | 21.3 us | 2.4% |
| present | tt | 43.7% | 22.7 us | 3.2% |
| present | ss | 49.6% | 23.5 us | 2.9% |
| present | ff | 36.6% | 21.4 us | 2.8% |

The first peak is made by the start-up. The injector is degenerated by only 2.6 MOhm, so at a 2 V
rail it draws an estimated 0.6 uA from gp and pulls gp far below its final value (1.27 V against
1.64 V at ff) before vref reaches the stop level. The copies charge vref past its final value, and
the core current keeps rising for about 2 us after the kick has ended, to 22% above its final value
at ff, while gp relaxes on its own time constant. A weaker injector (5.1 MOhm) lowered the peak of a
plain step to 2 V from 43% to 33% at tt but made the nominal start at ss 24 us.

The error that remains at 20 us is of a second kind. While the rail falls at about 47 mV/us, gp lags
the rail through its capacitance to ground (the NMOS drains of the pair), the mirror current drops by
about 4% and vref falls below its final value, then recovers on the vref network's time constant
after the rail has stopped. A 50 fF MIM capacitor from the rail to gp tracked the slope (error from
20 us on 1.5% at tt) but slowed the start-up to 22.5 and 27.4 us at tt and ss, so it is not fitted.
The static supply sensitivity fell from 32 to 24 mV/V at tt (vref 0.462 V at a 0.8 V rail and
0.488 V at 1.9 V, scratch ramp run), which is not the main term.

This check is not kept as a bench: a deck without {vdd} needs a row with a reason, and the whole
chain bench chain_settle, with the real limiter, is the better guard.

## 6 ref_ok at low rails

ref_ok is the NOR of the detector node and the kick node. The kick pull-down is a 2/0.5 um
low-threshold NMOS and the pull-ups are 0.42/0.5 um, so ref_ok stays low from 0 V. The detector
compares vref against a quarter of the unit current through four 1/4 um NMOS, and trips once vref
is within about 10% of nominal. pg still follows the rail weakly below about 0.35 V through the
leakage of the comparator's output inverter.

With the former vref spread the detector masked the comparator at ss. In pg_dc samples 21 and 23
vref was 0.420 and 0.415 V at the crossing, so the comparator was already above its threshold when
ref_ok rose, and pg rose and fell with ref_ok at 0.840 and 0.847 V (sample 21) or 0.938 and
0.927 V (sample 23). The recorded hysteresis of -6.9 and 10.7 mV was that of ref_ok, not of the
comparator, and the rising threshold of 0.840 V was ref_ok's. Eight detector devices (trip at about
85%) removed the masking with the former reference, and exposed the comparator's own threshold at
0.813 V in sample 23, below the 0.83 V limit. With the present reference the comparator crosses
first in every sample.

## 7 Not run

The extracted layout does not exist, so every figure is from the schematic. The crossings of the
ranges (slow and cold at low supply, fast and hot) were not run for ref_beta. ref_slow was run at the
three corners alone, without mismatch samples.
