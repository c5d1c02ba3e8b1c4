# loadsw switch, driver and inrush

## 1 Design

The switch is one pfet_01v8_lvt device, 160 um wide at 0.5 um, from the rail to vsw. A 1.1 V rail at
ss and 0 C leaves a pfet_01v8 switch close to its threshold, so the low-threshold device is used
(about 85 Ohm at ss and 0 C and 1.1 V). Off, it leaks up to about 0.8 uA at ff and 70 C, which would
lift vsw to 0.8 V across the 1 MOhm load, so an NMOS clamp on vsw, driven from pg's inverse, holds
vsw near 0 V while pg is low.

The gate is pulled up by a 4/0.5 um PMOS, so the switch opens fast on a brown-out. It is pulled down
by a 2/0.5 um NMOS in series with two always-on nfet_01v8 of 0.5/20 um, whose gates are on the rail.
The pull-down current (about 0.1 to 0.4 uA over the corners and rails) slews the gate onto the
switch's Miller plateau, and vsw charges in about a microsecond instead of a few nanoseconds.

## 2 Inrush

With the former driver the switch closed in nanoseconds. The 1 pF on vsw then shared its charge
with the 10 pF on the rail, a dip of about 9% (85 mV at 0.95 V) in pg_dc, against a hysteresis of
50 mV at least. With the slow pull-down the dip is a few millivolts.

The next table gives the rail dip after pg's rising edge, the time from that edge until vsw passes
90% of the rail, and the hysteresis, in pg_dc's circuit (1 MOhm and 1 pF on vsw, 10 pF on the rail
through 1 kOhm) with the present reference and comparator and each driver. The figures come from
scratch ngspice runs of the pg_dc deck with a 50 ns largest step and the sample headers of
`signoff sim signoff/sagharvest.toml pg_dc --samples 30`, on the schematic. The sign-off bench takes
2 us steps, which can miss the former driver's dip of a few tens of nanoseconds.

| Sample | Dip, former (mV) | Dip, present (mV) | vsw at 90%, former (us) | vsw at 90%, present (us) | Hysteresis, former (mV) | Hysteresis, present (mV) |
|---|---|---|---|---|---|---|
| tt sample 1 | 35.3 | 7.5 | 0.019 | 0.37 | 96.3 | 115 |
| ss sample 1 | 43.5 | 6.7 | 0.012 | 0.63 | 97.6 | 121 |
| ss sample 21 | 40.7 | 5.5 | 0.015 | 0.73 | 98.9 | 122 |
| ff sample 2 | 53.2 | 5.7 | 0.010 | 0.17 | 84.8 | 109 |
| ff sample 10 | 35.4 | 5.8 | 0.019 | 0.16 | 93.8 | 114 |

The remaining dip of 5 to 7 mV is well under the smallest hysteresis of 50 mV.

## 3 Figures

The table gives the sign-off figures that the driver bears on, from the schematic, each read from
its corner's own run log. pg_switch comes from `signoff sim signoff/sagharvest.toml pg_ramp
--corner tt,ss,ff`, pg_hyst from `signoff sim signoff/sagharvest.toml pg_dc --samples 30` (30
samples at each corner) and the whole chain as given below the table.

| Figure | tt | ss | ff |
|---|---|---|---|
| pg_ramp t_close_us (limit 0 to 20) | 5.47 | 7.27 | 4.48 |
| pg_dc hyst_mv, least and greatest of 30 samples (limit 50 to 150) | 110.0 to 119.2 | 117.5 to 123.2 | 104.0 to 113.0 |
| main t_on_us (limit 21) | 5.08 | 4.64 | 10.04 |
| main t_pg_us | 4.91 | 4.48 | 9.93 |
| main vrail_peak_v (limit 1.9) | 1.457 | 1.550 | 1.244 |

The main figures come from `signoff sim signoff/sagharvest.toml main --corner tt`, `--corner ss` and
`--corner ff`. The former design gave 5.4, 6.2 and 4.8 us in pg_ramp and 2.12, 2.29 and 2.90 us in
main (README results). The whole chain now takes 2 to 7 us longer to its switched rail. Almost all of
it is pg, not the switch (vsw follows pg by 0.1 to 0.2 us in main). The likely cause is the larger
vref overshoot of the present reference (section 5 of doc/notes/ref_beta.md), which holds the
comparator below its threshold for longer; vref was not saved in these runs, so this is not shown.

The on-resistance was not rerun. The switch device is unchanged and its gate still settles at vss,
so the figure above (about 85 Ohm at ss and 0 C and 1.1 V, scratch ngspice runs of the device at
each corner) stands.

## 4 Failures

A stack of three 0.5/20 um NMOS driven by pg, in place of the 2/0.5 um pull-down, limited the dip as
well, but it put about 30 um² of gate on pg. pg then rose slowly enough that the comparator flipped
back in two ff samples, and one ss sample stopped ngspice with "out of range for ^". Two devices of
0.42/20 um in series failed the operating point at ss with a singular matrix at the floating node
between them, and a single 0.42/20 um device did the same. The long devices now hang off the rail
with their gates on the rail, so they carry no pg load and no node floats.

## Open: rail_step at ff

`signoff sim signoff/sagharvest.toml rail_step --corner ff` on the extracted core stopped at
0.69 us with a time step too small at the source of xmn_limit2, the lower always-on device of the
gate pull-down stack, so rail_step gives no value at ff. The node between the two 0.5/20 um devices
has almost no capacitance of its own. The cause is not yet analysed and the row stands in
signoff/pending.
