# loadsw switch, driver and inrush

## 1 Design

The switch is one pfet_01v8_lvt device, 160 um wide at 0.5 um, from the rail to vsw. A 1.1 V rail at
ss and 0 C leaves a pfet_01v8 switch close to its threshold, so the low-threshold device is used
(about 85 Ohm at ss and 0 C and 1.1 V). Off, it leaks up to about 0.8 uA at ff and 70 C, which would
lift vsw to 0.8 V across the 1 MOhm load, so an NMOS clamp on vsw, driven from pg's inverse, holds
vsw near 0 V while pg is low.

The gate is pulled up by a 4/0.5 um PMOS, so the switch opens fast on a brown-out. It is pulled down
by two always-on nfet_01v8 of 0.5/20 um in series, whose gates are on the rail, and a 2/0.5 um NMOS
on pg at the foot of the stack. The pull-down current (about 0.1 to 0.4 uA over the corners and
rails) slews the gate onto the switch's Miller plateau, and vsw charges in about a microsecond
instead of a few nanoseconds. The PDK's continuous nfet_01v8 models end at a length of 20.2 um,
so the 40 um of channel cannot be one device.

While pg is low the pg device is off, and the two long devices rest between the gate's level,
which is the rail, and a threshold below it, with little channel under them (limit1 at 1.13 V and
limit2 at 0.82 V with a 1.28 V rail at ff). A rail edge then moves the stack with the rail.

## 2 Inrush

With the first driver the switch closed in nanoseconds. The 1 pF on vsw then shared its charge with
the 10 pF on the rail, a dip of 35 to 53 mV in pg_dc's circuit, against a hysteresis of 50 mV at
least. With the slow pull-down the dip is a few millivolts.

The next table gives the rail dip after pg's rising edge (the rail at the edge less its least
value in the following 2 us), the time from that edge until vsw passes 90% of the rail, and the
hysteresis, in pg_dc's circuit (1 MOhm and 1 pF on vsw, 10 pF on the rail through 1 kOhm), for the
stack with the pg device on top (the previous order) and at the foot (the present order). The
figures come from scratch ngspice runs of the decks that `signoff sim signoff/sagharvest.toml pg_dc
--samples 30` wrote, with a 50 ns largest step, on the schematic. The sign-off bench takes 2 us
steps, which can miss a dip of a few tens of nanoseconds.

| Sample | Dip, pg on top (mV) | Dip, pg at foot (mV) | vsw at 90%, pg on top (us) | vsw at 90%, pg at foot (us) | Hysteresis, pg at foot (mV) |
|---|---|---|---|---|---|
| tt sample 1 | 5.9 | 6.1 | 0.40 | 0.60 | 112.2 |
| ss sample 1 | 5.5 | 5.6 | 0.69 | 0.91 | 121.4 |
| ss sample 21 | 6.2 | 6.5 | 0.61 | 0.81 | 123.7 |
| ff sample 2 | 4.6 | 3.4 | 0.19 | 0.37 | 108.2 |
| ff sample 10 | 6.8 | 4.7 | 0.15 | 0.30 | 116.1 |

The dip of 3 to 7 mV is well under the smallest hysteresis of 50 mV. With the pg device at the foot
the switch reaches 90% 0.15 to 0.22 us later. The likely cause is that the stack's inner nodes rest
near the rail while pg is low and must be discharged first, which was not separated by a run.

## 3 Figures

The table gives the sign-off figures that the driver bears on, each read from its corner's own run
log. pg_switch comes from `signoff sim signoff/sagharvest.toml pg_ramp --corner tt,ss,ff`, pg_hyst
from `signoff sim signoff/sagharvest.toml pg_dc --samples 30` (30 samples at each corner), both on
the schematic. rail_step comes from `signoff sim signoff/sagharvest.toml rail_step --corner ff -j 1`,
`--corner tt` and `--corner ss`, on the extracted rectifier core with the control blocks'
schematics. At ss it misses by 21 mV as before, on the standby step with 10 pF of storage. main
comes from `signoff sim signoff/sagharvest.toml main --corner ff -j 1`, with the same split.

| Figure | tt | ss | ff |
|---|---|---|---|
| pg_ramp t_close_us (limit 0 to 20) | 5.66 | 7.49 | 4.59 |
| pg_ramp t_pg_us | 5.27 | 7.00 | 4.32 |
| pg_dc hyst_mv, least and greatest of 30 samples (limit 50 to 150) | 110.0 to 120.2 | 117.0 to 123.2 | 106.1 to 114.1 |
| rail_step vrail_peak_v (limit 1.9) | 1.734 | 1.921 | no value (section 5) |
| main t_on_us (limit 21) | not rerun | not rerun | 17.26 |
| main t_pg_us | not rerun | not rerun | 11.29 |
| main vrail_peak_v (limit 1.9) | not rerun | not rerun | 1.231 |

With the pg device on top, the same pg_ramp command gave a t_close_us of 5.47, 7.27 and 4.48 and a
t_pg_us of 5.20, 7.00 and 4.35 at tt, ss and ff. The switch's own share (t_close_us less t_pg_us)
was 0.27, 0.27 and 0.13 us and is now 0.39, 0.49 and 0.27 us. For that order signoff/pending gives
a rail_step peak of 1.73 V at tt and 1.92 V at ss. The first driver gave 5.4, 6.2 and 4.8 us in
pg_ramp (README results), so the later rise is pg, not the switch.

The on-resistance was not rerun. The switch device is unchanged and its gate still settles at vss,
so the figure above (about 85 Ohm at ss and 0 C and 1.1 V, scratch ngspice runs of the device at
each corner) stands.

### 3.1 Switch delay in chain_settle at ff

chain_settle was run at ff as a scratch copy that also measures pg's rising edge and the time at
which vsw passes 90% of the rail (`signoff sim build/scratch.toml chain_settle_pg --corner ff -j 1`,
schematic). The next table gives the figures of both orders.

| Figure at ff | pg on top | pg at foot |
|---|---|---|
| 0 dBm, pg rising (us) | 4.28 | 4.28 |
| 0 dBm, vsw at 90% of the rail after pg (us) | 0.09 | 0.19 |
| 0 dBm, vsw at 1.1 V, t_on_0dbm_us | 4.37 | 4.48 |
| -10 dBm, vsw at 90% of the rail (us) | 6.76 | 6.82 |
| -10 dBm, vsw at 1.1 V, t_on_m10_us | 10.00 | 9.85 |

At -10 dBm vsw follows the rail at 90% from 6.8 us, but reaches 1.1 V only 3 us later, as the rail
itself climbs to it. The time to a switched rail of 1.1 V is set there by the rail's rise, not by
the switch, whose own delay after pg is 0.09 and 0.19 us at 0 dBm.

In main at ff the rail first passes 1.1 V at 0.82 us (t_rail_us), pg rises at 11.29 us and vsw
passes 1.1 V at 17.26 us. main saves no waveform, so whether the rail stood below 1.1 V at pg's
edge, as in chain_settle at -10 dBm, was not seen, and the switch's share of those 6 us is not
separated.

## 4 Failures

A stack of three 0.5/20 um NMOS driven by pg, in place of the 2/0.5 um pull-down, limited the dip as
well, but it put about 30 um² of gate on pg. pg then rose slowly enough that the comparator flipped
back in two ff samples, and one ss sample stopped ngspice with "out of range for ^". Two devices of
0.42/20 um in series failed the operating point at ss with a singular matrix at the floating node
between them, and a single 0.42/20 um device did the same. The long devices now hang off the rail
with their gates on the rail, so they carry no pg load.

With the pg device on top of the stack and the long devices below it, the long devices rested
inverted at vss while pg was low. Their inner nodes had no capacitance of their own beyond about
1 fF of junction, while the model's charge partition gives a saturated device's drain a share of
the channel charge that follows the gate, not the drain. rail_step at ff stopped at 0.686 us in its
second case (-30 dBm to 0 dBm) with a time step too small at the source of xmn_limit2. In a scratch
run of that case alone, where the rail rises from 0 to 1 V in about 40 ns, limit2 rose to 11 V
with the rail at 0.7 V and limit1 to 3.6 V. The pg device was moved to the foot of the stack, and
in the same scratch run the inner nodes then stay below the rail (0.82 and 1.13 V at a 1.28 V
rail). The run still stops (section 5).

## 5 Open: rail_step at ff

`signoff sim signoff/sagharvest.toml rail_step --corner ff -j 1` still stops, at 0.673 us in the
second case (-30 dBm to 0 dBm), with a time step too small at a body node of xmn_limit2, so ff
gives no value. The stop does not come from the load switch. Scratch runs of that case alone, in
the deck signoff wrote for ff, stop between 0.55 and 0.69 us in every form of the driver that was
tried and with no load switch at all, as the next table shows.

| Load switch in the scratch run | Stop (us) | Node named |
|---|---|---|
| pg on top (previous) | 0.677 | xmn_limit2 source |
| pg at foot (present) | 0.680 | xmn_limit2 body |
| pg at foot, 0.5/8 um long devices | 0.676 | xmn_limit2 body |
| one 0.5/20 um device above pg's | 0.678 | xmn_limit body |
| first driver, no long devices | 0.686 | limiter xhstr1 body |
| first driver, no switch device | below 1 ps steps from 0.549, ended | none |
| none (1 MOhm on vsw) | below 1 ps steps from 0.548, ended | none |

The rail is then at 1.27 to 1.30 V and rising at about 3 V/us, the coarse clamp's trip node is at
0.62 V and ref_ok is low. As diagnostics only, the first driver's run also stopped with
`.option method=gear` (0.673 us) and with `.option rshunt=1e12` (0.675 us), so neither the
integration method nor a node without a DC path is the likely cause. On the schematic core,
`signoff sim signoff/sagharvest.toml rail_step --corner ff --schematic -j 1` runs all four cases
to their end with the present driver (peaks of 1.337, 1.337, 1.338 and 1.341 V), and gives no row
value only because the stress probes carry the extracted core's names. The stop therefore comes
with the extracted core and lies outside the load switch. Its cause has not been found. The row stands in signoff/pending.

## 6 rail_step at ff, cause found

The stop of section 5 is a Newton convergence failure at the internal body nodes of the NMOS with
their bulk on vss, which the kit's models create with rbodymod=1 and which sit microvolts off vss,
where the node test allows only vntol. It is brought on by the extracted 18 fF from pb4 to vss, not
by the load switch, whose xmn_limit2 is named only because its body node is the first failing node
in ngspice's order. benches/rail_step.sp now runs at a reltol of 1e-4, and the ff run ends normally
with a rail peak of 1.396 V (doc/notes/rail_step.md). The load switch is unchanged.
