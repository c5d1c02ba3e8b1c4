# Limiter loop compensation

## 1 Design

The precise loop drives the shunt gate from a PMOS-input OTA that compares the tap t_lim (10/34 of
the rail) with vref, and a 10 pF MIM lead capacitor from the rail to the gate gives the
proportional path. The OTA's tail follows the shunt current, so the loop's integral gain follows
the shunt's own transconductance (sagharvest architecture, section 9).

- The shunt is twelve 2/0.15 nfet_01v8 units, and a thirteenth unit on the same gate is its
  replica. The replica's drain sits about 1 V below the shunt's, so it carries half a unit's
  current.
- The replica current reaches a bank of sixteen 1/1 PMOS diode units, and the tail copies it
  through sixteen such units in series (1/256).
- A floor, I_unit over eight series 1/4 units into one diode unit and over eight series units
  again to the tail, keeps the OTA working with the shunt off.
- Every device of the input pair is a 1/1 PMOS unit. Each input is four units in series beside
  seven twins in parallel, so that the ratio holds at every corner because the geometry is one.
  The tap-side twins' current is compared with twice the vref-side twins' current, and below the
  limit the comparison lets the hand-over's edge diodes bleed the gate (limiter_handover.md).

The table gives the operating point of the lim_loop deck at tt (raw ngspice on the deck that
`signoff sim` wrote, run f_lim_tt, op at the onset with 100 uA in the limiter and at a held 1.2 V
rail). It was taken before the twins' drains were moved onto the below-limit detector, which
changes the twins' drain voltage and no ratio.

| Quantity | Onset, rail 1.646 V | Rail held at 1.2 V |
|---|---|---|
| Limiter current | 99.9 uA | 1.76 nA |
| Shunt unit, replica | 7.99 uA, 3.99 uA | 0.4 pA (replica) |
| Shunt gate | 0.678 V | 1 mV |
| Tail from the replica, from the floor | 16.3 nA, 0.22 nA | 6 fA, 0.21 nA |
| Input stack, one twin (tap side) | 0.32 nA, 1.11 nA | 7.0 pA, 28 pA |
| Shunt unit gm | 141 uS | |

The tail thus carries about 1/6100 of the limiter current, and each input about 1/26 of its side.
The limiter is split into two subcircuits, limiter_drive (OTA, bias, lead network, clamp and
hand-over) and limiter_shunt (shunt and replica), which meet at the gate net, and lim_loop
instantiates them apart to break the loop there.

## 2 Analysis

With the lead capacitor giving a gain kp from the rail to the gate and the OTA an integral gain
ki = Gm beta / C_L (beta = 0.294), the loop is g (kp + ki/s) / (G + s C_rail), where g is the
shunt's transconductance and G the rectifier's and load's conductance. Written as
K/(s(1 + s/p)) with K = ki g/(G + g kp) and p = (G + g kp)/C_rail, 45 degrees need K/p below
about 1.4 and 60 degrees below 0.67, where K/p = ki C_rail g/(G + g kp)^2.

- With ki fixed, K/p peaks where g kp equals G, at ki C_rail/(4 G kp). With 1 uF and the Norton
  law's 830 kOhm at 0.05 uA, 60 degrees need ki below about 3 s^-1.
- Where g is well above G, K/p is ki C_rail/(g kp^2). With ki = a I and g = I/(n Vt) in weak
  inversion, K/p is a C_rail n Vt whatever the current. In strong inversion g grows more slowly
  than the current, so 1 mA with 1 uF binds.

A dc sweep of the 24/0.15 shunt at 1.6 V of drain (raw ngspice, kit models, each corner at its own
temperature) gives g/I of 29 to 30 V^-1 at 0.05 uA, 16 to 18 V^-1 at 100 uA and 7.9 to 8.2 V^-1 at
1 mA. With 1/6100 and 1/26, a = beta/(2 x 26 x 6100 x n Vt x C_L) is about 2.7e6 s^-1/A for an
n Vt of 34 mV. That gives K/p of about 0.09 in weak inversion and 0.34 at 1 mA and 1 uF, and ki of
about 300 s^-1 at 110 uA, the 0 dBm balance. The floor's 0.21 nA gives ki of about 3.5 s^-1 and
K/p of about 0.7 at 0.05 uA and 1 uF, the estimate's worst point.

A scratch run of the same deck at tt, which printed every grid point at 5 pF and at 1 uF, gave at
1 uF 67.3 degrees at 0.05 uA (crossover 0.30 Hz), 69 to 74 degrees at 0.1 to 0.2 uA and 79 to 85
degrees from 0.5 uA to 1 mA. The estimate for the floor is thus pessimistic by some ten degrees.
At 5 pF the margin falls from 94 degrees at 5 uA to 60.4 degrees at 1 mA, where the crossover lies
near 200 MHz and the shunt gate's own poles set it. The lead resistor was shortened from 5 um to
1 um of res_high_po (about 0.9 kOhm) for it. That run predates the below-limit detector.

## 3 Loop measurement

benches/lim_loop.sp breaks the loop at the shunt gate by Tian's method, with the voltage and the
current injection each in its own copy of the circuit. The gate is the one node through which the
tap, the reference's own rail dependence and the lead path all pass. The grid runs the shunt
current from 0.05 uA to 1 mA and the rail capacitance from 5 pF to 1 uF, three points a decade,
with the Norton resistance from the rectifier law at each point. Each AC sweep starts at 10 uHz,
below the integrator's own pole at the gate, and its first point is taken as the loop gain at DC.
A grid point whose loop gain at DC is not positive means that another loop is closed through the
gate, so the bench then prints no pm_deg and the row fails as unmeasured. It prints pm_loop_dc,
the loop gain at DC at the worst point, and loop_dc_min, the lowest over the grid.

## 4 Results

The table gives the final cell from `signoff sim signoff/sagharvest.toml lim_loop --corner C` on
the schematic, each corner from its own run log (runs z_lim_tt, z_lim_ss and z_lim_ff).

| Figure | tt | ss | ff |
|---|---|---|---|
| pm_deg (limit 45) | 59.8 | 58.2 | 62.0 |
| pm_loop_dc, loop gain at DC at the worst point | 804 | 816 | 776 |
| worst point: rail capacitance, shunt current | 5 pF, 1 mA | 5 pF, 1 mA | 5 pF, 1 mA |
| crossover at the worst point | 200 MHz | 192 MHz | 205 MHz |
| loop_dc_min, lowest over the grid | 27.9 | 42.1 | 0.0062 |
| grid points with a crossing, of 238 | 238 | 238 | 204 |
| ishunt_min_ua, lowest grid point reached | 0.050 | 0.050 | 0.024 |
| limiter_iq_na at a 1.2 V rail (limit 30 at tt) | 1.76 | 1.34 | 12.0 |
| limiter_i1v6_na at a 1.6 V rail | 2.03 | 13172 | 23.3 |
| vrail_onset_v, 100 uA in the limiter | 1.646 | 1.672 | 1.622 |

The row holds at every corner, and the design aim of 60 degrees is missed by 0.2 degrees at tt
and 1.8 degrees at ss, at the top of the current range with the smallest rail capacitance. At ss
the held 1.6 V rail, 72 mV below that corner's onset, draws 13.2 uA in the operating point,
against 1.42 nA in the ss run of the cell before the below-limit detector. The cause was not run
down; no row reads this figure.

At ff the two lowest shunt-current rows of the grid have no crossing: the lowest point ended at
0.024 uA instead of 0.05 uA, and the loop gain at DC there is 0.0062. It is positive, so the bench
prints its margin, but the loop hardly regulates there. The likely cause, not confirmed by a run,
is the below-limit bleed of one I_unit (limiter_handover.md), which at ff and 70 C engages at
these points and outweighs the OTA's floor of some 0.2 nA of tail. Before the bleed the same grid
at ff reached 0.032 uA with a loop gain at DC of 0.74.

### 4.1 Load step at 0 dBm

A scratch deck (raw ngspice, the kit header and cells that `signoff sim` wrote for the final cell,
tt) puts the reference, divider and limiter on the 0 dBm Norton fit (114 uA, 175 kOhm) with 5 pF,
the worst capacitance of the grid, and 1 MOhm on the rail, and steps a 5 uA load on at 2 us from
the operating point. The rail falls from 1.64586 V to 1.64308 V, 90 % of the way within 10 ns and
all of it within 20 ns, with no overshoot or ringing in the 200 ns after the step. The 2.8 mV is the
lead path's own droop, which the integral then takes back over milliseconds. The step was not run
at ss or ff or with 1 uF.

## 5 Earlier attempts

### 5.1 First cut

The first cut of the precise loop drove the shunt gate from a five-transistor OTA with its full
tail of one I_unit and a 5 pF capacitor from the rail to the gate. lim_loop at tt gave a worst
phase margin of 37 degrees, at 1 uF on the rail and about 10 uA in the shunt, with the crossover
near 100 Hz. The margin rose with shunt current and with smaller rail capacitance.

### 5.2 Cause of the first failure

With the rail capacitor connected to the gate, the shunt follows the rail at high frequency, and
the OTA only adds an integral term. The zero of that controller sits at the OTA's transconductance
times the divider ratio over the lead capacitance. The rail pole is set by the rectifier's 10 kOhm
and the storage capacitor, so with 1 uF it lies near 16 Hz, and the margin is lowest where the
shunt's transconductance is close to 1/(10 kOhm), a few microamperes. For about 60 degrees there,
the zero must lie well below 100 rad/s. An OTA in weak inversion at 5 nA a side has about 100 nS,
which would need a lead capacitor near 100 pF.

### 5.3 Twins of another geometry

Each input device of the OTA now has a wide twin on the same gate and source whose drain current
bypasses the load mirror. The load sees about one ninety-sixth of the side current, so the
transconductance falls to about 1 nS while the DC gain, set by the output resistance at the lower
current, stays near its former value. The lead capacitor is 10 pF of MIM. With these values the
schematic gives 55 degrees at tt, 60 at ss and 47 at ff in lim_loop, each worst at 1 uF and about
4.7 uA, and the rail moves by about 20 mV from 1 uA to 1 mA of shunt current. The margin at ff is
thin, and the design aim of 60 degrees is met only at ss. The twins and the inputs differ in
geometry and so in threshold, so the input's share was not the one that the sizes give
(sagharvest architecture, section 9), which the unit devices of section 1 mend.

At ff and 70 C the OTA's output branch carries well under a nanoampere, so leakage into the gate
matters. A two-device pull-up of short PMOS on the gate leaked enough to move the loop onto the
anti-windup comparator and gave 7 degrees. The pull-up now has a third, longer device in series
that is off while ref_ok is high.

The vref-side twin current also feeds an anti-windup comparator. Its tap-side twin is compared
with twice the vref-side current, and once the rail is about 80 mV below the limit the shunt gate
is pulled down hard. Without it, a rail that climbs while the shunt is off would drag the gate up
through the lead capacitor, and the limit would depend on the rail's history.

### 5.4 Open points of the first fix

lim_loop breaks the loop at the tap, which is a gate-only input, so the local path through the
lead capacitor stays closed inside the measurement. That inner path is a capacitively
diode-connected shunt and has one pole, but no bench breaks it separately yet. The small load step
at 0 dBm at the worst capacitance has not been run.

The lead capacitor is switched onto the rail only once ref_ok is high. A keeper lets its rail plate
follow the rail before that, so the capacitor adds no load to the rising rail and gives no kick to
the gate when the switch closes.

### 5.5 Second attempt

The anti-windup pull-down is now 0.42/10 um instead of 0.42/1 um, so that after the hand-over it
walks the gate down at about 0.1 V/us instead of emptying it, which had let the rail overshoot the
limit by a shunt threshold (limiter_clamp.md). The margins from signoff on the schematic are 56.5 degrees at tt, 61.4 at ss and 49.2 at ff, each
worst at 1 uF and about 4.7 uA, against 54.7, 59.5 and 47.4 before. The quiescent current at a
1.2 V rail is 19.5 nA at tt (22.3 nA at 1.6 V). At ff it is 33.9 nA, where the row does not apply.
The margin at ff is still short of the 60 degrees aimed for.

### 5.6 Third attempt

The wide twins of the OTA are now each split into two halves of 10 um. One tap-side half and one
vref-side half feed the anti-windup comparison as before, at the same current ratio. The other two
feed a comparison that drives a slow pull-up of the shunt gate once the rail is some 5 % above
the limit (limiter_clamp.md). The input devices are unchanged, so the transconductance is too. The
margins from signoff on the schematic are 57.1 degrees at tt, 62.2 at ss and 49.9 at ff, each
worst at 1 uF and about 4.7 uA. The quiescent current at a 1.2 V rail is 19.7 nA at tt and 15.5 nA
at ss (22.3 and 18.0 nA at 1.6 V), and 33.9 nA at ff, where the row does not apply. A PMOS pull-up
behind an inverter in place of the follower left 18 operating points of lim_loop unsolved at ss
and gave a margin of 9 to 29 degrees.

### 5.7 Fourth attempt: the rectifier's own plant

lim_loop now takes the Norton resistance at each grid point from a law fitted to the schematic core
at tt, R = 264 kOhm x (21 uA / I)^0.235, where I is the current that the core delivers at a 1.65 V
rail. The law meets the four fits of chain_settle.md (327, 264, 223 and 175 kOhm at 7.7, 22, 50 and
104 uA) within 3 %, and it is extrapolated below 7.7 uA and above 104 uA. The grid runs from 0.1 uA
to 1 mA of shunt current, three points a decade, and the Norton current is corrected in four passes
instead of two. The table gives the worst point from `signoff sim signoff/sagharvest.toml lim_loop
--corner C` on the schematic.

| Corner | pm_deg (limit 45) | Rail capacitance | Shunt current | Resistance | Crossover |
|---|---|---|---|---|---|
| tt | 22.3 | 1 uF | 0.46 uA | 615 kOhm | 8.9 Hz |
| ss | 23.0 | 1 uF | 0.46 uA | 615 kOhm | 7.4 Hz |
| ff | 22.1 | 1 uF | 1.0 uA | 527 kOhm | 16 Hz |

The row misses at every corner. With the source resistance far above 1/gm of the shunt, the rail
pole lies at the shunt's gm over the rail capacitance, and the lead zero lies at the OTA's 1 nS
times the tap ratio over 10 pF, about 29 rad/s. At 1 uF the pole falls below the zero once the
shunt carries less than about 1 uA, and the margin falls towards 20 degrees. The 10 kOhm source of
the earlier grid kept the pole above 100 rad/s and hid this. A fix needs the zero some ten times
lower (a lead capacitor near 100 pF or an OTA of 0.1 nS, which is leakage at ff) or a
transconductance that follows the shunt current. The same grid on the third attempt's limiter at tt
gave 13.6 degrees, with some points where the shunt current did not converge. At tt the lowest grid
point ends below its target (ishunt_min_ua of 0.0001), because the rail sits just under the onset
there. limiter_iq is 19.7 nA at tt, unchanged.

### 5.8 Tail from the replica

The first runs of the present OTA, each `signoff sim signoff/sagharvest.toml lim_loop --corner C`
on the schematic, are in the table. With the 5 um lead resistor the worst point lay at 5 pF and
the top of the shunt current range at every corner. The 1 um resistor gained some 5 to 10
degrees there. In the ff run of that cell the lowest grid point ended at 0.032 uA instead of
0.05 uA and its loop gain at DC was 0.74, so it had no crossing.

| Cell | tt | ss | ff |
|---|---|---|---|
| lead resistor 5 um | 53.2 | 48.8 (at 1.44 mA, the 1 mA point not reached) | 55.5 |
| lead resistor 1 um | not run | 59.2 | 62.5 |

A hand-over latch that was tried next (limiter_handover.md) holds either state at DC, and a
nodeset alone let the operating points of the lowest shunt currents settle with the clamp in
charge: at tt the lowest point ended at 0.002 uA with a loop gain at DC of 7e-6. That latch was
dropped.

## 6 Rail under mismatch

benches/lim_dc.sp feeds 1 mA into a rail that carries the limiter, divider and reference alone,
ramped in over 10 us, and reads the rail from 55 to 60 us. An operating point at 1 mA, alone or at
the end of a DC sweep, ran the res_xhigh_po body model out of range in 1 to 12 of 30 samples, so
the bench holds a transient instead. In that time the rail is held by the lead capacitor and the
over-limit pull-up rather than by the OTA, so it reads some tens of millivolts above the final
rail. The table gives `signoff sim signoff/sagharvest.toml lim_dc --corner tt,ss,ff --samples 30`
on the schematic (row lim_dc_rail, at most 1.9 V).

| Corner | Highest rail | Sample | Lowest rail | vref over the samples |
|---|---|---|---|---|
| tt | 1.853 V | 26 | 1.681 V | 0.451 to 0.537 V |
| ss | 1.902 V | 24 | 1.811 V | 0.458 to 0.545 V |
| ff | 1.841 V | 26 | 1.595 V | 0.445 to 0.529 V |

The row misses by 2 mV at ss. vref's spread of about 19 mV (one sigma) over the samples is 65 mV at
the rail, and at ss the tap stays up to 99 mV above vref within the 60 us.

These runs came before the degenerated reference mirrors. With them, `signoff sim
signoff/sagharvest.toml lim_dc --samples 30` at tt gave a highest rail of 1.766 V (sample 29), and
sample 14 settled at -0.75 V: its transient started from a false operating point, which a 1 mA
source into the rail cannot make. The bench prints no rail figure when the rail is below 0 V, so
such a sample fails its row instead of passing it.

The transient now starts with every node at 0 V (uic), as the rail does at power-up, and no sample
needs the operating point at zero current. The next table gives `signoff sim
signoff/sagharvest.toml lim_dc --corner tt` and `--corner ss,ff` (30 samples each, schematic), each
corner read from its own run logs.

| Corner | Highest rail | Sample |
|---|---|---|
| tt | 1.765 V | 29 |
| ss | 1.829 V | 11 |
| ff | 1.723 V | 29 |

The row runs at tt in CI, and holds at every sample of the three corners.

With the present loop and hand-over, `signoff sim signoff/sagharvest.toml lim_dc --corner tt,ss,ff
--samples 30 -j 1` (run z_dc, schematic) gives a highest rail of 1.825 V at tt, 1.977 V at ss and
1.607 V at ff, each read from its corner's own line of the run, and the row misses at ss in 24 of
the 30 samples (worst sample 6). After the hand-over the rail stays near the coarse clamp's level,
1.89 to 1.98 V at ss, because the loop's integral needs milliseconds and the over-limit pull-up of
the earlier cut is gone. A fast path that pulls the gate up once the rail is some percent above
the limit, or a clamp level below 1.85 V at ss, is needed; neither was tried.


## 7 The loop with the new clamp detector

With the clamp detector of clamp_detect.md in the limiter, the operating points of lim_loop became
fragile. The table gives `signoff sim signoff/sagharvest.toml lim_loop --corner C` on the merged
schematic, each corner from its own run log, for the four states that were run.

| Cell and deck | tt | ss | ff |
|---|---|---|---|
| detector with a footer, deck without guesses | DC loop gain -5.7e-7 at 0.05 uA, no margin | res_xhigh_po body overflow (detector sink) | res_xhigh_po body overflow |
| detector with a header, deck without guesses | false point (-5289 nA at 1.6 V), no margin | body overflow (detector sink) | false onset, rail at -0.77 V |
| footer, guesses for the regulating state | DC loop gain -5.7e-7, no margin | DC loop gain -6.7e-7, no margin | 62.3 deg, DC loop gain 0.0074 |
| header, guesses for the regulating state | 60.1 deg | body overflow (the deck's tap string) | 62.2 deg, DC loop gain 0.0047 |
| header, guesses also for vref, gate and tap string | 60.1 deg | 58.5 deg | DC loop gain -0.006 at 0.029 uA, no margin |

The last row is the committed state. At tt and ss the worst point is 5 pF and 1 mA, with a loop
gain at DC of 804 and 816 there and a lowest loop gain at DC over the grid of 27.8 and 42.1. At ss
the held-rail operating points read 13.9 and 15.9 uA, a state with the gate high that the row at
tt does not see. At ff the two lowest shunt-current rows end at 0.029 uA instead of 0.05 uA, where
the below-limit bleed holds the gate at the edge of conduction, the loop does not regulate and its
loop gain at DC is about zero, positive or negative by a few thousandths from run to run. The bench
then prints no pm_deg, and limiter_pm stays pending at ff. A fix needs the bleed to stay off while
the shunt carries the grid's lowest current, or the floor of the tail to outweigh it at ff; neither
was run.

With the reference's start-up of doc/notes/ref_beta.md (kick stopped on n1, output fill) the same
deck gave 62.3 deg at ff but no margin at tt, where one grid point read a DC loop gain of -0.341 and
the lowest point ended at 0.032 uA, and no value at ss, where an operating point ran a res_xhigh_po
body model out of range (local `make check` run, each corner's run log). Section 8 gives the cause
and the fix.

lim_loop instantiates limiter_drive and limiter_shunt from cells/limiter.spice to break the loop
between them, so signoff simulates the limiter there from the deck's own include and not from the
configuration's limiter cell. That is the same schematic today; a drawn limiter would need the
bench to take its extracted halves.

## 8 Operating points that ngspice did not find

Cause, from scratch copies of the tt and ss decks of the CI run of commit 9046208, with each
point's operating point printed for both copies of the loop:

- At tt the 1 mA point failed the direct Newton iteration, both gmin homotopies and source stepping.
  ngspice then fell back on its default transient operating point (10 us from 0 V) and took its
  unsettled end state: rail 0.47 V, shunt 14 nA, at the 1 mA target. 21 operating points at tt
  and 3 at ss in that run's logs came from that fallback. Its end state depends on the rail capacitance
  of the preceding AC run, which is why the same point gave different DC loop gains from one
  capacitance to the next. At ss the search for the 1.08 uA point ended with the rail at -0.90 V and the
  later passes of that point went on from there.
- With the reference's fill input removed from the NOR that makes ref_ok, the 1 mA point at tt
  converged (true gmin stepping); with either half of that input it also did; with the fill sources
  removed it did not. So the search fails on the loop that the enable closes through fill, ref_ok,
  the limiter's hand-over and the rail, not on the fill itself. KLU instead of Sparse, a gmin of
  1e-12 or 1e-13, or more gmin or source steps each moved which points failed (with KLU, 37
  operating points of the tt run still failed).

Fix, in benches/lim_loop.sp only (the cells are unchanged):

1. The drive's ref_ok input is tied to its own supply. Every point is taken with the reference
   valid, where ref_ok sits at the rail through the NOR's PMOS stack, so the bench's circuit
   differs only by that stack's on-resistance. The reference's ref_ok output is left unloaded.
2. `optran 1 1 1 0 0 0` turns the transient fallback off, so a point whose operating point is not
   found ends in an ngspice error, which signoff reports as a run with no value.
3. With (1) and (2) the onset point at tt settled on a false state with every node negative (rail
   -0.82 V, limiter current 114 uA). Guesses for every node of the gate drive (rounded from a 1 mA
   operating point of the deck at tt) removed it; guesses for the drive's main nodes alone, or for
   its stacks alone, did not.
4. The deck counts every onset or grid point whose final rail lies outside 1.4 to 1.9 V
   (bad_points), the grid passes that gave an operating point (op_runs, 56 of 56) and the AC runs
   that gave a loop gain (ac_runs, 238 of 238). It prints pm_deg only when no point is off the
   rail, every pass and every AC run gave its result, at least one point has a unity crossing and
   the loop gain at DC is positive everywhere.

tests/test_lim_loop.py runs the bench's own control section on a linear stand-in of the two loop
copies (tests/cases/lim_loop_known.sp: a transconductance shunt, an integrating drive with a lead
capacitor from the rail) and compares the printed margin, its grid point and the lowest DC loop gain
with the closed form. Three stand-ins put the worst point at 1 uF and at 5 pF, and a factor of 2 in
the drive moves the margin by 10 degrees against the test's 1.5. A positive-feedback drive, a rail
held off the limit and a missing current probe each leave pm_deg unprinted.

Results, `signoff sim signoff/sagharvest.toml lim_loop --corner C`, schematic, each corner from its
own run log:

| | tt | ss | ff |
|---|---|---|---|
| pm_deg | 60.18 | 58.60 | 62.37 |
| worst point | 5 pF, 1 mA | 5 pF, 1 mA | 5 pF, 1 mA |
| DC loop gain there | 804 | 816 | 780 |
| lowest DC loop gain of the grid | 27.8 | 42.1 | 0.0046 |
| lowest shunt current | 0.050 uA | 0.050 uA | 0.029 uA |
| points with a unity crossing | 238 | 238 | 204 |
| bad_points, transient fallbacks | 0, 0 | 0, 0 | 0, 0 |

limiter_pm is met at the three corners. The ff grid still ends its two lowest rows at 0.029 uA,
where the loop barely regulates (section 7).

