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
creeps up on a time constant of about 5 us. A stop on the inverted ref_ok detector node was tried
and gave 95 and 83 us at tt and ss.

The core relaxes after the kick on one slow mode. In a scratch copy of ref_start.sp at tt the core
current (the voltage on src) decays from 3.4% to 0.8% between 10 and 16 us after the step, a time
constant of 4.0 us. An extra 100 fF on gp makes it 6.0 us and an extra 100 fF on src leaves it at
3.7 us, and an extra 100 fF on n1 gives 4.3 us, so the mode is set by gp, with about 250 fF of PMOS
gate capacitance behind the 10 MOhm of a degenerated diode. The start-up must therefore leave gp
close to its final value when the kick ends. In the present design the injector has pulled gp past
its final value before the end of the 1 us rail edge (0.56 V below the rail at tt against 0.45 V
final, while vref is still 65% low), because vref lags the mirror current, so the stop on vref
always ends the kick late at tt and ff. At ss and 0.8 V the same stop ends it early, with the core
current 65% low at ss_passives_low.

## 5 vref error on a rising rail

The row chain_vref_settle (chain_settle.vref_err_pct, at most 2%) is set by the slope of the rail,
not by the start-up overshoot. The table gives the figures of the present design from
`signoff sim signoff/sagharvest.toml chain_settle --corner tt,ss,ff -j 2`, each read from that
corner's run log.

| Figure | tt | ss | ff |
|---|---|---|---|
| vrail_peak_v (limit 1.9) | 1.665 | 1.879 | 1.613 |
| vref_err_pct, -10 dBm copy | 1.52 | 2.25 | 0.99 |
| vref_err_pct, 0 dBm copy | 1.59 | 1.04 | 2.02 |
| vref_err_pct, row (limit 2) | 1.59 | 2.25 | 2.02 |
| step_peak_v (limit 1.9) | 1.287 | 1.492 | 0.959 |

The rail no longer runs to 2.07 V. It rises within 1 us, is pulled back by the limiter and then
climbs at 12 to 20 mV/us until 18 to 33 us. A replay of the same run with each copy's rail forced
from the waveform of that corner (scratch deck with the real limiter) gives the same errors (2.25%
at ss, 2.02% at ff) and shows the mechanism. At ss in the -10 dBm copy vref is 3.1% high at 15 us
and 2.2% high from 20 to 25 us, with the core current 1.4% high, for as long as the rail rises. Both
fall to their final values within about 7 us after the rail stops at 28 us.

A rising rail draws the charging current of the ground capacitance on gp through the PMOS diode,
so every copy carries more than the NMOS pair sinks, and the core loop multiplies the error by about
1.5. A scratch ramp check (rail stepped to 1.4 V, ramped at 15 mV/us to 1.7 V, error at the end of
the ramp against the settled value) gives the sensitivity. The capacitances to the rail on gp do not
take part in a steady ramp, so a capacitor from the rail to gp cannot cancel the term.

| Change on gp | vref tt | vref ss | vref ff | core tt | core ss | core ff |
|---|---|---|---|---|---|---|
| present (5 fF wire) | 1.87% | 2.46% | 1.45% | 1.62% | 2.09% | 1.19% |
| wire load 15 fF | 2.68% | 3.43% | 2.14% | 2.23% | 2.81% | 1.67% |
| wire load removed | 1.46% | 1.96% | 1.11% | 1.32% | 1.72% | 0.95% |

Each 5 fF moves vref by about 0.4% at tt, so gp carries an equivalent 23 fF to ground (the drains
and overlaps of the NMOS pair, the overlaps of the PMOS copies, the injector and the wire).

The term was nulled in the ramp check by giving the sources of the eight copies other than the
diode a capacitance to ground, so that they lag the rail by as much as gp does. It was built from
the kit's own resistor bodies, by splitting each 6.8 MOhm source resistor into 5800 um with its body
on the rail and 1000 um at the source end with its body on vss (about 34 fF at the source). The ramp
check then gave 0.19%, 0.06% and 0.32% at tt, ss and ff. In the whole chain it failed. The copies
lag the 1 us start-up edge in the same way, the core came up about 1 us later, ref_ok and the
limiter engaged later, and with the cell in place `signoff sim signoff/sagharvest.toml chain_settle
--corner tt,ss,ff -j 2` gave vrail_peak_v of 1.843, 2.121 and 1.596 V and vref_err_pct of 2.23%,
3.81% and 0.91% at tt, ss and ff. ref_start (scratch copy) went to 19.9 us at tt. A 400 um segment
halved the term only (1.17%, 1.47% and 0.98% in the ramp check) and still slowed the start at tt
to 19.0 us. Neither is fitted.

The former version of this note gave a rail of about 2.07 V at -10 dBm in the whole chain, which
the present chain_settle run does not show (1.646 V at tt). Its reference-only check drives
pg_ramp's circuit (reference, divider, comparator, switch and the limiter's inputs) from 0 V to
2.07 V in 4 us, holds it to 8 us, and brings it down to 1.6 V over 10 us. The figures come from scratch ngspice runs of the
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

chain_vref_settle stays missed, with 2.25% at ss and 2.02% at ff as its best figures (the present
design). The compensation can be fitted once the start-up no longer depends on the timing of the
rail edge.

## 6 Start-up variants

The table gives ref_start's t_start_us (limit 20) for the variants that were tried. The figures
come from scratch runs of a copy of ref_start.sp with each corner's model header, taken from the
sign-off run folders, with no samples. Every variant is on the schematic. The present design in the
same scratch runs gives 17.38, 13.29 and 14.87 us at tt, ss and ff, against 17.36, 13.19 and
14.96 us from `signoff sim signoff/sagharvest.toml ref_start --corner tt,ss,ff --samples 0 -j 2`.
The crossing corners come from `signoff sim benches/crossings.toml ref_start --corner
ss_high,ff_low,ss_passives_low,ff_passives_high --samples 0 -j 2` for the present design. "Comp"
is the 1000 um compensation of section 5.

| Variant | tt | ss | ff | ss_high | ff_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|---|---|
| present design (sign-off runs) | 17.36 | 13.19 | 14.96 | 21.01 | 5.77 | 26.66 | 20.96 |
| comp | 19.93 | 17.49 | 16.58 | 23.84 | 12.47 | 26.42 | 23.82 |
| comp, injector 6 units | 18.46 | 20.39 | 16.17 | 23.49 | 16.37 | 28.76 | 23.40 |
| comp, injector 10 units | 14.46 | 27.19 | 15.78 | 22.99 | 20.47 | 30.68 | 23.10 |
| comp, stop 0.42/1 um | 19.69 | 11.79 | 16.43 | 23.78 | 9.27 | 27.75 | 23.74 |
| comp, stop 0.42/2.5 um | 20.32 | 22.99 | 16.83 | 24.12 | 14.77 | 23.99 | 24.14 |
| comp, gp clamp 2/4 um | 18.98 | 26.08 | 16.32 | 23.76 | 6.47 | 25.59 | 23.57 |
| comp, gp clamp 8/1 um | 18.90 | 35.39 | 16.40 | 24.05 | 11.67 | 13.68 | 23.66 |
| stop gate on dvgs | 18.87 | 20.59 | 16.04 | 22.92 | 7.78 | 28.45 | 22.58 |
| stop gate on nbias | 17.97 | 42.39 | 16.01 | 22.07 | 8.58 | 34.47 | 21.97 |
| injection into n1 | 20.52 | 79.98 | 14.63 | 23.51 | 15.81 | 76.19 | 19.49 |
| gp clamp 2/0.5 um, PMOS switch | 75.24 | 69.69 | 26.48 | 82.59 | 29.46 | 57.09 | 39.03 |

A weaker injector (more units of degeneration) helps tt but ends the kick too early or too weakly at
ss, and the crossings at 1.9 V stay near 23 us. The gp clamp is an lvt PMOS diode from the rail,
joined to gp during the kick through an lvt NMOS pass gated by kick, so that gp cannot be pulled far
past its final value. It failed at tt because the pass device has its source on gp and loses its
drive to the body effect, which left gp 0.63 V below the rail (0.45 V final). At ss the start took
26 to 35 us, which was not analysed further. With the clamp switched at its source by a PMOS on an
inverted kick instead, the clamp held gp only 0.33 V below the rail at tt, so vref stayed short of
the stop level and the kick was still on at 80 us. A stop gated by dvgs or nbias is a mirror of the
copy current and gives no threshold, so the kick ends on the charge that it has drawn. Injection
into n1 through an lvt follower from the rail keeps the mirror current equal to the core current,
but at 0.8 V the follower lifts n1 to only 0.3 V and the core stays near 15% of its current.

ref_start therefore still misses at the crossing corners ss_high (21.0 us), ss_passives_low
(26.7 us) and ff_passives_high (21.0 us), and ref_start_mismatch at ss sample 29 (21.8 us). A
switched clamp that holds gp a little past its final value during the kick, weaker than the
PMOS-switched device and with a switch that keeps its drive at 0.8 V, is the next step.

## 7 ref_ok at low rails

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

## 8 Not run

ref_beta is not drawn, so every figure is from the schematic. The crossings of the
ranges were run for ref_start alone, without samples. ref_slow was run at the three corners alone,
without mismatch samples.
