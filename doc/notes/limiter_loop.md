# Limiter loop compensation

## 1 Design

The precise loop drives the shunt gate from a PMOS-input OTA that compares the tap t_lim (10/34 of
the rail) with vref, and a 10 pF MIM lead capacitor from the rail to the gate gives the
proportional path. The OTA's tail follows the shunt current, so the loop's integral gain follows
the shunt's own transconductance. The shunt is twelve 2/0.15 nfet_01v8 units and a thirteenth unit
on the same gate is its replica. The replica current reaches a bank of sixteen 1/1 PMOS diode units,
and the tail copies it through sixteen such units in series, so the tail carries 1/3072 of the
shunt current. A floor of about 160 pA, I_unit over eight series 1/4 units and again over eight
series 1/1 units, keeps the OTA working with the shunt off. Every device of the input pair is a 1/1
PMOS unit. Each input is four units in series beside seven twins in parallel that dump to ground,
so it carries 1/29 of its side, and the ratio holds at every corner because the geometry is one.

The limiter is split into two subcircuits, limiter_drive (OTA, bias, lead network, clamp and
hand-over) and limiter_shunt (shunt and replica), which meet at the gate net. lim_loop
instantiates them apart and breaks the loop there.

## 2 Analysis

With the lead capacitor giving a gain kp from the rail to the gate and the OTA an integral gain
ki = Gm beta / C_L (beta = 0.294), the loop is g (kp + ki/s) / (G + s C_rail), where g is the
shunt's transconductance and G the rectifier's and load's conductance. It can be written as
K/(s(1 + s/p)) with K = ki g/(G + g kp) and p = (G + g kp)/C_rail, and 45 degrees need K/p below
about 1.4 (60 degrees below 0.67). K/p = ki C_rail g/(G + g kp)^2.

- With ki fixed, K/p peaks where g kp equals G, at ki C_rail/(4 G kp). With 1 uF and the
  Norton law's 830 kOhm at 0.05 uA this needs ki below 3.2 s^-1 for 60 degrees.
- Where g is well above G, K/p is ki C_rail/(g kp^2). With ki = a I_shunt and g = I_shunt/(n Vt)
  in weak inversion, K/p is a C_rail n Vt and does not depend on the current. In strong
  inversion g grows more slowly than the current, so 1 mA with 1 uF binds.

A dc sweep of the 24/0.15 shunt at 1.6 V of drain (raw ngspice, kit models at each corner) gives
g/I of 29 to 33 V^-1 at 0.05 uA, 16 to 18 V^-1 at 100 uA and 7.9 to 8.2 V^-1 at 1 mA. With the
replica's 1/3072 and the input's 1/29, a = beta/(2 x 29 x 3072 x n Vt x C_L) is about
4.9e6 s^-1/A (n Vt of 34 mV), so K/p is about 0.17 in weak inversion and 0.61 at 1 mA and
1 uF. The floor gives ki of about 2.3 s^-1, K/p of about 0.48 where g equals G. At 110 uA, the
0 dBm balance, ki is about 530 s^-1, so the loop settles in milliseconds. These are estimates;
the margins below are the bench's.

The worst point of the grid is not in this range. It lies at 5 pF and 1 mA, where the crossover
is near 200 MHz and the shunt gate's own poles set the margin. The lead resistor was shortened
from 5 um to 1 um of res_high_po (about 0.9 kOhm) for it.

## 3 Loop measurement

benches/lim_loop.sp breaks the loop at the shunt gate by Tian's method, with the voltage and the
current injection each in its own copy of the circuit. The gate is the one node through which the
tap, the reference's own rail dependence (about 19 mV of vref per volt of rail) and the lead path
all pass. The grid runs the shunt current from 0.05 uA to 1 mA and the rail capacitance from 5 pF
to 1 uF, three points a decade, with the Norton resistance from the rectifier law at each point.
Each AC sweep starts at 10 uHz, below the integrator's own pole at the gate, and its first point is
taken as the loop gain at DC. A grid point whose loop gain at DC is not positive means that
another loop is closed through the gate. The bench then prints no pm_deg, and the row fails as
unmeasured. The hand-over latch holds either state at DC, so a bench-only 1 MOhm from the rail
holds it handed over.

## 4 Results

RESULTS_TABLE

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
thin, and the design aim of 60 degrees is met only at ss.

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
