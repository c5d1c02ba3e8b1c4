# Limiter coarse clamp

## Design

The coarse clamp works only while ref_ok is low, when the precise loop has no tail current. A
PMOS diode and an NMOS diode in series with a 10 MOhm res_xhigh_po sink form the level detector,
and a 20 fF capacitor across the diodes lets a fast rail edge lift the detector node early. The
detector node drives a trip stage whose output turns on a stacked PMOS pull-up on the shunt gate.
A weak NMOS holds the gate low against it below the threshold. Once ref_ok is high the detector
has no supply, so the clamp adds only leakage to the quiescent current.

The clamp cannot stay powered after ref_ok. Any detector that reaches microamperes within a few
nanoseconds at 1.8 V draws hundreds of nanoamperes at 1.6 V, against the specification's 5 nA for
shunt and clamp leakage.

## Failure: threshold spread (first cut)

A slow ramp with ref_ok held low puts the rail at which the shunt reaches 100 uA at 1.65 V at tt,
1.87 V at ss and 1.33 V at ff. The threshold is the sum of two diode voltages and one trip
voltage, and all three fall at the fast corner and rise at the slow one, because the corners pair
fast process with 70 C and slow process with 0 C. At ff the clamp therefore conducts well below
1.5 V, and a 0 to 1.5 V ramp with ref_ok low drives 148 uA into the shunt at that corner. The threshold was
placed low at tt to keep the slow corner under 1.9 V. A threshold with a smaller spread needs a
detector whose terms cancel between the corners, for example a difference of two threshold
voltages, or a correction with the opposite temperature slope. That work has not been done.

## Failure: hand-over at ref_ok (first cut)

clamp_step steps the rectifier current to 0.1, 0.3 and 1 mA into 5 pF, and the 1 mA step slews
the rail at about 200 V/us. The 0.3 mA and 1 mA steps end with the rail near 0.9 V at tt and ss
instead of at the limit, and at ff the rail runs to 6.7 V. The peak is 1.87 V at tt and 1.95 V
at ss.

The cause is the lead capacitor's switch. While ref_ok is low, the keeper is meant to hold the
capacitor's rail plate at the rail, but it supplies about a microampere, and the clamp moves the
shunt gate by 0.8 V within about 10 ns. The 10 pF capacitor carries the rail plate along with the
gate, so when the switch closes the plate sits near 0.8 V instead of the rail. Closing the switch
lifts the gate by the same 0.8 V, the shunt turns fully on and the rail collapses. From then on
the gate follows the rail through the capacitor with an offset of about 0.55 V, so the shunt acts
as a diode and holds the rail where it carries the rectifier current, near 0.9 V. At that rail
the OTA's PMOS pair and its anti-windup have no headroom, and nothing discharges the gate. At ff
the state breaks after a few microseconds, when the anti-windup pulls the gate down. The clamp is
off by then, the gate must climb by a threshold voltage through the lead capacitor before the
shunt conducts, and the rail runs away.

With the present ref_beta the switch closes early. At tt, vref rises to the rail (1.6 V) at
0.15 us and ref_ok pulses to 0.5 V at 0.16 us, which flips the limiter's ref_ok inverter. On the
collapsed 0.87 V rail ref_ok then climbs slowly and reaches the rail only after about 6 us.

A fix needs the capacitor charged to the rail-to-gate voltage of regulation before the switch
closes, or a gate discharge that works at low rails once ref_ok is high. Neither has been made.

## Second attempt: hand-over

Three causes were found. The keeper (0.42/8 um) gives well under a microampere at a 1.3 to 1.6 V
rail, so when ref_ok rose the rail plate still sat 0.3 to 0.5 V below the rail, and closing the
switch kicked the gate up by that much. The clamp's supply and pull-up enable switched on ref_ok
itself, while the hold and the lead switch followed the slower okb, so for some nanoseconds the
hold pulled the gate down with no pull-up and the rail spiked. And the anti-windup pulled the gate
to 0 V whenever the rail sat more than 80 mV below the limit, which at ff (clamp level 1.3 V) let
the rail climb a whole shunt threshold above the limit before the lead capacitor turned the shunt
on again. In a scratch run of the first cut at ff the rail collapsed to 0.84 V at the hand-over,
and at 4 us the anti-windup let go and the rail ran to 3.1 V.

The keeper is now 0.42/0.3 um and charges the plate to the rail within about 0.5 us of the clamp
taking hold. A stronger hold (two 1/0.5 um NMOS in series, on okb and on the trip node) sinks the
keeper current while the clamp is idle and opens when the clamp pulls up. The clamp's enables take
okb through a second inverter, so the clamp, the hold and the lead switch change over together.
The okb inverter is skewed high and has 32 fF to the rail, so a ref_ok that follows a fast rail edge
part way does not close the lead switch early. The anti-windup device is 0.42/10 um. It moves the
gate by about 0.1 V/us, so the rail walks to the limit instead of jumping past it.

The table gives clamp_step from signoff on the schematic, with ref_beta as it stood during this
work. The final rail is the highest of the three step copies, averaged over 5.5 to 6 us.

| Figure | tt | ss | ff |
|---|---|---|---|
| vrail_peak_v (limit 1.9) | 1.647 | 1.867 | 1.811 |
| vrail_final_v | 1.573 | 1.717 | 1.778 |
| ishunt_pre_ok_ua (limit 1) | 0.034 | 0.035 | 147 |
| t_ref_ok_us | 0.57 | 0.59 | 0.58 |

The first cut gave 1.871, 1.953 and 6.73 V of peak and 0.869, 0.912 and 5.58 V of final rail. The
final rail at ss and ff lies above 1.6 V because vref has not yet settled 6 us after the step.

## Second attempt: threshold spread, not solved

A detector referred to a difference of thresholds was tried in scratch runs and not adopted. A
standard and a low-threshold NMOS, 8/2 um each, sit on two taps of a local divider and feed a
low-threshold PMOS mirror, and the output trips where the tap difference equals the difference of
their gate voltages. That difference is flat to a few millivolts over the corners only at L of 2 um
or more (at L of 1 um it moved by 30 mV). A DC sweep in raw ngspice put the trip at 1.781 V (tt,
27 C), 1.763 V (ss, 0 C) and 1.811 V (ff, 70 C), against 1.33 to 1.87 V for the diode stack. In
transient it was too slow. On the 1 mA step the rail reached 2.0 to 2.5 V before it tripped, the
pull-up then drove the rail down to under 1 V, and the clamp ran as a relaxation oscillator. Below
about 0.9 V of rail the standard-threshold logic after it also lost its pull-up and held the shunt
on. A usable version needs a fast path for steep edges in front of this slow, precise one. The
first cut's diode stack is kept, and clamp_gating still fails at ff.

## Open point: the rail after the hand-over in the whole chain

A scratch run of ref_beta, divider, limiter, pgcomp and loadsw, wired as in sagharvest.spice and fed
by a Norton source of 40 uA and 80 kOhm (about -10 dBm) into 10 pF and 1 MOhm, passes vsw above
1.1 V at 1.87 us (tt, 27 C), 1.85 us (ss, 0 C) and 2.37 us (ff, 70 C), but the rail ends at 2.05,
1.95 and 1.94 V, above the 1.9 V of the rail_peak row. With 400 uA and 8 kOhm (about 0 dBm) at tt it
ends at 2.02 V. These runs had no res or cap corners. The first cut in the same run at tt peaks at
1.74 V, but its rail collapses to 0.67 V at the hand-over and vsw never reaches 1.1 V.

At -10 dBm the clamp holds the rail lower than in clamp_step (1.54 V at tt), ref_ok rises, and the
anti-windup sees the rail more than 80 mV below the limit for some microseconds. The waveforms
suggest that even at 0.1 V/us this empties the gate, and that when the anti-windup lets go the rail
climbs about a shunt threshold before the lead capacitor turns the shunt on again. vref also overshoots to about 0.56 V at 1.5 us
and is still 0.51 V at 22 us, so the limit itself starts near 1.9 V. After ref_ok the limiter has
no fast path, and the OTA's 50 pA needs milliseconds to correct the lead capacitor's charge. A fix
needs the anti-windup to stop the gate just below the shunt's threshold instead of at 0 V, within
the 5 nA of shunt leakage, or a pull-up on the gate once the rail is well above the limit.

## Third attempt: the rail after the hand-over

With ref_beta final, the limit itself starts high. In the scratch chain at tt and -10 dBm, vref is
0.52 to 0.53 V from 6 to 13 us and still 0.51 V at 18 us, so with the tap at 0.294 of the rail the loop aims
at about 1.8 V in that time. The anti-windup holds the shunt gate near 0.54 V while the rail climbs
to it, and the OTA's 50 pA then cannot lift the gate through the 10 pF lead against the overshoot.

Keeping the diode-stack clamp on after ref_ok was not tried in simulation. Its threshold lies at
1.33 V at ff and 70 C, below the precise loop's onset, and it would take over the loop there.
Instead the vref-side twin of the OTA was split in two, and one half is compared with twice the
matching tap-side half. When the rail is some 5 % above the limit, the comparison node rises and
drives a long low-threshold NMOS follower from the rail into the shunt gate. Because the
threshold comes from vref and the tap, it tracks the loop over the corners. The first versions
drove a PMOS pull-up through an inverter. A 2/2 um pull-up lifted the gate so far before the
comparison fell that the rail dropped from 1.91 to 1.25 V, and a 0.42/20 um one, while it behaved
in the chain, left 18 operating points of lim_loop at ss unsolved and gave 9 to 29 degrees. The
follower gives none of that.

The comparison node charges with a nanoampere or so, so the pull-up takes hold only some 5 us
after the rail passes its threshold. The peak therefore falls less than the final rail. The table
gives the scratch chain (raw ngspice, schematic cells, no res or cap corners, 22 us run), with the
second attempt rerun on the final ref_beta for comparison.

| Run | peak, second attempt | peak, third | rail 20 to 22 us, second | third |
|---|---|---|---|---|
| -10 dBm, tt 27 C | 2.046 | 1.907 | 2.045 | 1.879 |
| -10 dBm, ss 0 C | 1.948 | 1.763 | 1.947 | 1.763 |
| -10 dBm, ff 70 C | 1.944 | 1.980 | 1.943 | 1.762 |
| 0 dBm, tt 27 C | 2.020 | 1.869 | 2.019 | 1.868 |
| 0 dBm, ss 0 C | 1.949 | 1.933 | 1.948 | 1.797 |
| 0 dBm, ff 70 C | 1.940 | 1.973 | 1.939 | 1.906 |

vsw passes 1.1 V at 1.87, 1.84 and 2.41 us at -10 dBm (tt, ss, ff) and at 1.50, 1.30 and 2.17 us
at 0 dBm. At tt and ss the rail stays lower after the hand-over than before. The 1.933 V peak at
ss and 0 dBm comes at 0.10 us, on the first edge, before ref_ok, and after 0.5 us the rail stays
below 1.876 V. At ff the rail plateaus 30 to 40 mV higher than before, near 1.98 V, until the
pull-up takes hold some 5 to 8 us later, and the rail then walks down towards the limit. The peak
is still above 1.85 V at tt and ff in both runs, and above 1.9 V at tt and -10 dBm (1.907 V) and
at ff.

clamp_step from signoff on the schematic gives a peak of 1.647, 1.867 and 1.582 V at tt, ss and
ff, and a final rail of 1.526, 1.717 and 1.545 V. The pre-ok shunt current is unchanged, 0.034 uA
at tt and ss and 147 uA at ff, so clamp_gating still fails at ff. The threshold spread of the
diode stack was not worked on.

A full fix needs the limit right from the start, which is a matter of vref's overshoot, or a
comparison with more current than the OTA's tail, so that the pull-up acts within a microsecond.

## Fourth attempt: the rail after the hand-over

benches/chain_settle.sp now runs the scratch chain of the third attempt under signoff, on Norton
fits of the rectifier core and for 40 us (chain_settle.md). On the third attempt's limiter it gave
a rail of 1.917 V at tt and -10 dBm, and a step copy on the -15 dBm fit reached 2.163 V at tt and
2.139 V at ss before any step. The anti-windup's comparison node dmp drove the 0.42/10 um
pull-down's 36 fF gate with a few nanoamperes, so the pull-down went on emptying the gate for some
3 to 5 us after the rail had passed the threshold.

The pull-down is now a 0.42/0.5 um switch on dmp with 2.9 MOhm of res_xhigh_po in series, about
0.2 uA, and the rail walks up at about 20 mV/us after the hand-over. A 0.5 MOhm resistor gave
1.908 and 1.923 V at tt, and two 0.42/20 um devices in series gave 1.956 V, so the walk rate sets
the overshoot. A series stack of five long NMOS, whose inner nodes float at 0 V, left the operating
point at ss unsolved. The over-limit pull-up compares with 1.5 times the tap-side current instead
of twice, so it trips about 3 % above the limit, and its follower is 0.42/0.5 um under a 0.42/4 um
PMOS that is on once ref_ok is high.

The table gives chain_settle from `signoff sim signoff/sagharvest.toml chain_settle --corner C`
on the schematic.

| Figure (limit 1.9 V) | tt | ss | ff |
|---|---|---|---|
| vrail_peak_v | 1.699 | 1.879 | 1.669 |
| step_peak_v | 1.694 | 1.752 | 1.524 |

The price is a slow walk to the limit at ff, about 25 us from the clamp's 1.2 V at -10 dBm. The
diode-stack threshold spread and clamp_gating were not worked on.

clamp_step from `signoff sim signoff/sagharvest.toml clamp_step --corner tt,ss,ff` on the
schematic gives a peak of 1.647, 1.867 and 1.438 V at tt, ss and ff, a final rail of 1.614, 1.717
and 1.342 V, and a pre-ok shunt current of 0.034, 0.035 and 147 uA, so clamp_gating still fails
at ff. The lower final rail at ff is the slower walk to the limit after the hand-over.

rail_step at ss from `signoff sim signoff/sagharvest.toml rail_step --corner ss` on the schematic
gives 1.921 V (from -15 dBm), 1.870 V (from standby and from -30 dBm) and 1.911 V with 10 pF of
storage, against 1.92 V before. Its steps come before ref_ok, so this attempt does not reach them.
rail_step was not rerun at tt and ff.

## Open point: the hand-over at ff sets the whole chain's start-up time

At ff the whole chain (benches/main.sp, extracted core, -10 dBm) closes the switch 17.4 us after RF
on, against about 5 us at tt and ss. A run of the same deck with the limiter's nodes saved
(`signoff sim` at ff) shows why. The clamp lifts the shunt gate to about 0.3 V near a 1 V rail
and lets go again, and the lead capacitor's rail plate follows the gate down. When ref_ok rises at
1.06 us the plate still sits about 0.5 V under the 1.23 V rail, closing the lead switch kicks the
gate from 0.07 to 0.57 V, and the rail falls to 0.86 V, where the shunt carries the rectifier's
current. From there the anti-windup walks it up at about 17 mV/us, so pg rises at 11.4 us. vref
had settled to 0.47 V by 6 us and plays no part. chain_settle at ff shows the same on its -10 dBm
copy (plate 0.60 V under a 1.32 V rail at the hand-over, rail 0.97 V after it, switch at 10.0 us).

Four changes were run on the schematic and none was kept. The anti-windup resistor and the second
pull-down ran in `signoff sim signoff/sagharvest.toml chain_settle --corner tt,ss,ff`, the 1.26 um
keeper in the same command with clamp_step added, and the 4 um keeper in a copy of chain_settle
with more nodes saved, at ff alone.

| Change | Result |
|---|---|
| Anti-windup resistor 1 MOhm in place of 2.9 MOhm | ff switch at 5.98 us (10.0 before), but chain rail peak 1.903 V and step peak 1.908 V at ss |
| Keeper 1.26/0.3 um in place of 0.42/0.3 um | ff rail 1.16 V after the hand-over and switch at 4.0 us, but chain rail peak 1.927 V at ss |
| Keeper 4/0.3 um | the keeper's current through the lead lifts the gate to 0.5 V before ref_ok and clamps the rail near 0.9 V at ff |
| A second pull-down of about 1 uA (0.5 MOhm) on its own comparison, tripping about 250 mV of rail below the limit | ff switch at 5.6 us, but the rail passes that level on every start, the gate is emptied and the chain rail peaks at 1.936, 1.977 and 1.878 V at tt, ss and ff |

The kick at the hand-over also holds the rail down at ss, where the rail would otherwise run past
the limit, so it cannot simply be removed. The limiter needs the lead capacitor charged to the
rail-to-gate voltage of regulation at the hand-over, or a fast path after ref_ok, as the second and
third sections conclude.

## Fifth attempt: a process-tracking detector

The diode stack and its speed-up capacitor are replaced by the clamp_detect cell
(doc/notes/clamp_detect.md). Its comparator sets the level from the difference between a standard
and a low-threshold NMOS threshold, and a capacitor from the rail into its output, against a 7.4
MOhm sink, gives the proportional action on steep edges that the speed-up capacitor gave before.
The pull-up devices are unchanged, and the trip stage keeps its 32/0.15 um NMOS with a 0.42/4 um
load in place of 0.42/8 um. clamp_step from `signoff sim signoff/sagharvest.toml clamp_step
--corner C` (schematic) gives a peak of 1.806, 1.804 and 1.759 V and a pre-ok shunt current of
0.032, 0.035 and 0.036 uA, so clamp_gating is met at ff. The clamp takes hold at 1.749, 1.732 and
1.761 V on a slow ramp with ref_ok held low. At the four range crossings the peak is at most 1.870
V (ss_passives_low) and the pre-ok current at most 0.036 uA. rail_step at ss gives 1.822 V. The
price is a lower rail between the first edge and ref_ok, which slows the hand-over at 0 dBm at tt
and ss.

Under mismatch the level spreads by about 0.13 V of rail at ss (clamp_step with ten samples), and
the worst sample peaks at 1.893 V, so the detector is not closed over mismatch
(doc/notes/clamp_detect.md, section 3).
