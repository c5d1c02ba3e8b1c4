# L-match

## Values

The off-chip match is a series inductor of 172.8 nH, split as 86.4 nH in each leg with a series
loss of ωL/30, and a shunt capacitor of 93 fF across the core's RF pins (benches/lmatch.inc). One
set of values serves every bench and corner.

## How they were found

The s11 bench (schematic, `signoff sim` at tt) measures the core's own large-signal input admittance at -15 dBm, tt and 1 W/m²,
from the fundamental of the pin voltage and of the leg current less the shunt capacitor's current,
after the steady-state procedure of benches/steady.inc. The values solve

    R_in (1 + Q/30) / (1 + Q²) = 100 Ω,   Q = ω R_in C_total

for the loaded Q of the shunt branch, which gives the total capacitance across the pins and an
inductor reactance of R_in Q / (1 + Q²). The core's impedance moves with the drive level, so the
match was found again after each change of the core, and the s11 row checks it.

| Core | Core R_in and C_in (s11, tt) | Match | s11 after |
|---|---|---|---|
| NMOS 2/0.15 um | 7.18 kΩ, 82 fF | 126.8 nH, 151 fF | -43.8 dB |
| NMOS 3/0.35 um | 15.0 kΩ, 79 fF | 172.8 nH, 93 fF | -37.7 dB |

## Loss

With the present core the inductor's own series resistance of 33 Ω costs about a third of the
available power, against 17% in the budget, because the core's input resistance is three times
the 2 to 5 kΩ that the budget assumes. A core with a lower input resistance at the same
efficiency, for example more parallel devices, is the way to recover it.
