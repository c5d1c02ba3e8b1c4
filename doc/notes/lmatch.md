# L-match

## Values

The off-chip match is a series inductor of 187.0 nH, split as 93.5 nH in each leg with a series
loss of ωL/30, and a shunt capacitor of 56 fF across the core's RF pins (benches/lmatch.inc). One
set of values serves every bench and corner. They were found on the extracted core, which is what
every conversion bench simulates.

## How they were found

The s11 bench (`signoff sim signoff/sagharvest.toml s11 --corner tt`) measures the core's own large-signal input admittance at -15 dBm, tt and 1 W/m²,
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
| drawn core, extracted | 18.3 kΩ, 103 fF | 187.0 nH, 56 fF | -23.6 dB |

The first two rows are schematic. On the extracted core the schematic's match gave -4.8 dB and
pce_m15 at tt read 17.6% (9.3% at 70 C) with a converged steady state, because each RF pin carries
about 122 fF of bottom-plate and bus capacitance against the 42 fF of the schematic's estimate.
Matched again, the same bench reads 38.3% at tt. The core's resistance at the new match is 15.2 kΩ,
since it moves with the drive level.

## Loss

With the present core the inductor's own series resistance of 36 Ω costs about a third of the
available power, against 17% in the budget, because the core's input resistance is three times
the 2 to 5 kΩ that the budget assumes. A core with a lower input resistance at the same
efficiency, for example more parallel devices, is the way to recover it.
