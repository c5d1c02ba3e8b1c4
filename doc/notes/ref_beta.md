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

A rail edge lifts two nodes through MIM capacitors, kick and fill. While kick is high, an injector
on gp pulls the mirror on and a PMOS source from the rail charges n1, the gate of the NMOS side,
which carries nine NMOS gates and is fed by one mirror unit only. kick is discharged by a
low-threshold NMOS on n1, so the kick ends once the NMOS side has caught up with the mirror. While
fill is high, three PMOS sources from the rail charge vref, dvgs and nbias, and fill is discharged
by a low-threshold NMOS on vref. ref_ok is the NOR of the vref detector, kick and fill.

## 2 Figures

The table gives the figures of the present design from the schematic, each read from its own
corner's run log of a local `make check` run of the present cells (2026-12-24, signoff/sagharvest.toml
with -j 8). The sigma and the 3-sigma bound are computed from the 30 sample logs of pg_dc at each
corner.

| Figure | tt | ss | ff |
|---|---|---|---|
| ref_start t_start_us, nominal (limit 20) | 8.74 | 10.90 | 11.15 |
| ref_start t_start_us, worst of 30 samples | 13.24 (sample 23) | 19.97 (sample 23) | 12.67 (sample 23) |
| ref_start t_ref_ok_us, nominal | 1.21 | 3.19 | 0.72 |
| ref_start final vref (V), nominal | 0.4720 | 0.4624 | 0.4744 |
| pg_dc vref sigma over 30 samples (mV) | 9.9 | 11.7 | 8.7 |
| pg_dc vth_rise_v, mean less 3 sigma (V, limit 0.83) | 0.861 | 0.852 | 0.866 |
| ref_dip t_recover_us (limit 20) | 10.75 | 21.62 | 12.30 |
| ref_slow vref_err_pct (limit 1) | 0.0001 | 0.0003 | 0.0000 |
| iq iq_na at 1.2 V (limit 200) | 195.3 | not run | not run |

`signoff sim benches/crossings.toml ref_start ref_dip --corner C --samples 0`, one call a corner,
gave t_start_us of 15.72, 9.97, 13.37 and 16.78 us and t_recover_us of 16.14, 12.32, 18.16 and
17.25 us at ss_high, ff_low, ss_passives_low and ff_passives_high.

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
rising threshold (pg_rise_3sigma, 0.83 to 1.07 V) holds with 21 mV in hand at ss.

## 4 Start-up

### 4.1 The miss with the real loads

ref_start and ref_dip loaded vref with a 4/4 um NMOS and nbias with two 1/4 um units in place of
the limiter. With the limiter's and the comparator's own inputs wired as in sagharvest
(benches/controls.inc), the former start-up took 29.2 us at ss against 20 us (`signoff sim
signoff/sagharvest.toml ref_start --corner ss`, schematic; 12.6 us at tt and 13.9 us at ff). The kick
ended on vref at about 9.5 us after the step with n1 at 0.33 V against 0.465 V final and the core
current 64% low. n1 carries the gates of all nine NMOS units and only one mirror unit feeds it, so
the NMOS side lags the mirror that the injector drives. After the kick the core crept up on the gp
mode (about 5 us per e-fold at ss), vref overshot by 11.7% and then fell 8% below its final value.

That mode is sensitive to every load on the mirror. A second unit copy with its own diode on gp,
with no load behind it, moved the stand-in bench at ss from 13.2 to 18.2 us (scratch copy of the ss
run), and 300 fF on nbias to 27.7 us. The start-up must therefore leave gp and n1 at their balance
when the kick ends, whatever charges the outputs still need.

### 4.2 Present start-up

The kick now stops on n1 itself, through a 1/0.5 um low-threshold NMOS, and a 1/4 um lvt PMOS with
0.8 MOhm of res_high_po charges n1 while the kick lasts. The NMOS side then reaches its balance
about 2 us after the step at ss, and the core current is within 1% of its final value by 5 us.

Ending the kick there leaves vref, dvgs and nbias far below their levels, and the unit currents
alone charge their loads (the limiter's and comparator's inputs, the ref_ok detector and the
resistor bodies) in about 15 us at ss. The output fill charges them from the rail until vref
reaches the fill stop. The fill sources hang off the rail, not off gp, so they do not move the
core's balance, and they are switched off by a rail-level fillb once fill falls.

The inverters on kick and fill have a 1/0.5 um lvt NMOS, so that a 0.45 V kick, which is what a
0.5 V return edge gives at ss after a dip, still turns the sources fully on. ref_ok also waits for
fill, so it does not rise while vref is still being filled (section 8).

The fill and n1 sources are lvt devices, because standard-Vt devices of the same size were too weak
at ss and 0.8 V (31.7 us). Their off-state leakage at 70 C raises vref by about 0.6% at ff with a
stiff 1.9 V rail (0.4812 V against 0.4783 V without them, scratch runs of the ff ref_start deck with
the rail source at 1 ohm), and by 0.6 to 0.8% at ff_low and ff_passives_high. Stacking two devices
took off only a quarter of it.

## 5 vref error on a rising rail

The row chain_vref_settle (chain_settle.vref_err_pct, at most 2%) is met with the present
start-up. The table gives its figures from the same `make check` run, each read from that corner's
run log.

| Figure | tt | ss | ff |
|---|---|---|---|
| vrail_peak_v (limit 1.9) | 1.794 | 1.814 | 1.504 |
| vref_err_pct, -10 dBm copy | 0.04 | 0.17 | 0.07 |
| vref_err_pct, 0 dBm copy | 1.44 | 0.19 | 0.07 |
| vref_err_pct, row (limit 2) | 1.44 | 0.19 | 0.07 |
| step_peak_v (limit 1.9) | 1.627 | 1.668 | 1.361 |

The rest of this section describes runs of the former start-up (commit 2e88302 and the landing
before this change), in which the error was set by the slope of the rail. The figures of that
design's chain_settle run were 1.59, 2.25 and 2.02% at tt, ss and ff.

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

## 6 Start-up attempts with the real loads

The table gives ref_start's t_start_us (limit 20) for the designs that were tried with the
limiter's and comparator's loads. Each figure comes from a scratch run of the ref_start deck that
`signoff sim` wrote for that corner (schematic, no samples), with the ref_beta subcircuit replaced.
The last columns give the worst of four ss mismatch samples (1, 12, 18 and 26 of the sign-off seed,
the slowest of the first 30-sample run) and ref_dip's recovery at ss, where they were run.

| Design | tt | ss | ff | ss_high | ff_low | ss_passives_low | ff_passives_high | ss samples | ref_dip ss |
|---|---|---|---|---|---|---|---|---|---|
| former start-up, stop on vref | 12.68 | 29.22 | 13.96 | 14.20 | 15.72 | 30.58 | 19.82 | | 28.2 |
| stop on n1 alone | 22.36 | 32.22 | 18.02 | 25.58 | 20.14 | 23.88 | 25.12 | | |
| n1 source, stop on vref | 19.60 | 30.62 | 15.12 | 21.88 | 16.68 | 22.74 | 20.46 | | |
| kick held by a quarter gp copy against a half n1 copy | 36.94 | 55.10 | 85.26 | 52.66 | 30.36 | 37.36 | no end | | |
| n1 source, stop on n1 | 8.72 | 22.28 | 12.32 | 22.34 | 11.86 | 17.20 | 18.76 | | |
| the same, followers from n1 onto the outputs | 11.56 | 17.40 | 13.24 | 21.96 | 9.76 | 13.20 | 17.50 | | |
| n1 source, stop on n1, fill of vref and dvgs | 10.32 | 15.44 | 10.80 | 18.72 | 11.22 | 14.44 | 17.74 | | |
| the same with fill of nbias | 7.96 | 8.54 | 11.40 | 14.90 | 5.72 | 15.86 | 16.74 | 22.68 | 32.2 |
| skewed inverters, n1 source 1/4 um | 8.78 | 10.90 | 11.34 | 15.72 | 10.08 | 13.36 | 16.84 | 12.64 | 21.8 |
| the same, ref_ok waits for fill (present) | 8.80 | 10.94 | 11.30 | 15.66 | 10.16 | 13.34 | 16.84 | | 21.7 |
| present, gp injector on a buffered kick | 16.26 | 23.06 | 13.80 | 19.42 | 11.20 | 17.30 | 18.74 | 24.62 | 21.9 |
| present, n1 source on a kick node of its own | 12.48 | 12.38 | 14.20 | 18.92 | 5.26 | 7.62 | 19.56 | 12.00 | 30.4 |

The kick held by a copy comparison latched at ff: the mirror copy that held kick high grew with the
injection it kept on, and vref settled at 0.515 V. At ff and 1.9 V the kick also held ref_ok low long
enough for the limiter's coarse clamp to pull the bench's rail down to 0.9 V. The n1 source sizes
were swept from 0.42/4 to 1.68/4 um and 0.6 to 1.7 MOhm, and the stop from 0.42/0.5 to 4/1.5 um; the
figures move by several microseconds between neighbouring sizes, because any overshoot of n1 is
followed by the slow gp mode.

## 7 ref_ok at low rails

ref_ok is the NOR of the detector node, the kick node and the fill node. The kick and fill
pull-downs are 2/0.5 um low-threshold NMOS and the pull-ups are 0.42/0.5 um, so ref_ok stays low from 0 V. The detector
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

## 8 ref_ok and the limiter's lead plate

The start-up brings ref_ok up sooner, 1.0 us after the end of iq's 1 us rail edge at tt when ref_ok
followed the detector and kick alone. The limiter's lead plate is then still about 1 V below the
rail, because only its keeper has charged the 10 pF lead capacitor so far, and closing the lead
switch at ref_ok kicks the shunt gate to 0.65 V. On iq's held rail the gate then bleeds down at
about 1 mV/us, so the shunt still carries part of that current in iq's window from 250 to 300 us:
the limiter drew 73.2 nA there and iq read 214.1 nA, against 49 nA and 189.8 nA with the former
start-up, whose ref_ok came at 1.48 us and also kicked the gate, to 0.51 V (scratch runs of the iq
deck at tt with a 0 V source in each block's supply). With the fill in ref_ok's NOR, iq reads
195.3 nA. The kick is the limiter's hand-over, not the reference, and stands in signoff/pending
(limiter_lead_kick).

## 9 Not run

ref_beta is not drawn, so every figure is from the schematic. The crossings of the ranges were run
for ref_start and ref_dip alone, without samples. ref_slow was run at the three corners alone,
without mismatch samples. ref_dip was not run over mismatch samples.
