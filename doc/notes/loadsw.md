# loadsw switch leakage

A 1.1 V rail at ss and 0 C leaves a pfet_01v8 switch close to its threshold, so the switch is
pfet_01v8_lvt, 160 um wide at 0.5 um (about 85 Ohm at ss and 0 C, 1.1 V). Off, that device leaks
up to about 0.8 uA at ff and 70 C, which would lift vsw to 0.8 V across the 1 MOhm load. Longer
channels trade leakage for width without removing it (at 2 um, 640 um of width still leaks about
80 nA). An NMOS clamp on vsw, driven from pg's inverse, holds vsw near 0 V while pg is low, and the
leakage then flows only while pg is low.

The on-resistance and leakage figures come from scratch ngspice runs of the schematic switch device
at each corner, not from a sign-off bench.
