# Rectifier sizing at slow process and 70 C

## Cause

The -15 dBm row at ss and 70 C is where the photocells help least: the NMOS-gate cell gives about
60 mV and the PMOS-gate cell about 40 mV there, against 240 and 160 mV at tt. The first core used
nfet_01v8_lvt at the shortest length, 0.15 um. The kit tables (`make tables`, build/tables/summary.txt)
show that this device has its highest threshold at that length, 0.60 V at tt and 0.67 V at ss by
constant current, against 0.51 and 0.56 V at 0.35 um and 0.49 and 0.54 V at 0.5 um, a reverse
short-channel effect.

## Attempts

All figures are pce_m15 at ss and 70 C, schematic, `signoff sim`.

| Attempt | Core | PCE |
|---|---|---|
| 1 | SVC+PV references, NMOS 2/0.15 um | 0.01% (the cascade stopped, doc/notes/pv_wiring.md) |
| 2 | PV-only references, NMOS 2/0.15 um | 10.6% |
| 3a | PV-only, NMOS 4/0.5 um, PMOS 6/0.35 um, old match | 12.0% |
| 3b | PV-only, NMOS 3/0.35 um, old match | 13.6% |
| 3b | the same core with the match found again at tt | 21.5% |

## Fix

The NMOS devices are 3/0.35 um with their coupling capacitors grown to 50 fF, five times the larger
gate. The core's input resistance rose from 7.2 to 15 kOhm, so the L-match was found again
(doc/notes/lmatch.md). The row is met at ss and 70 C in the sign-off run, and the -15 dBm PCE at tt
rose from 23.8 to 35.5% (s11 bench).
