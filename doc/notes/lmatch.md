# L-match

## Values

The off-chip match is a series inductor of 126.8 nH, split as 63.4 nH in each leg with a series
loss of ωL/30, and a shunt capacitor of 151 fF across the core's RF pins (benches/lmatch.inc).
One set of values serves every bench and corner.

## How they were found

The s11 bench measures the core's own large-signal input admittance at −15 dBm, tt and 1 W/m²,
from the fundamental of the pin voltage and of the leg current less the shunt capacitor's current,
after the steady-state procedure of benches/steady.inc. With the first match (163 nH, 100 fF, from
a drive of 0.6 V peak without a source) it read a parallel 7.18 kΩ and 82 fF, differential
(schematic, s11 at tt). The new values solve

    R_in (1 + Q/30) / (1 + Q²) = 100 Ω,   Q = ω R_in C_total

for the loaded Q of the shunt branch (9.7), which gives a total of 234 fF across the pins and an
inductor reactance of R_in Q / (1 + Q²). The inductor's own series resistance of 24 Ω then costs
about 24% of the available power, more than the 17% of the budget, because the core's input
resistance is above the 2 to 5 kΩ that the budget assumes.

The core's impedance moves with the drive level, so the match is checked again by the s11 row
after each change of the core.
