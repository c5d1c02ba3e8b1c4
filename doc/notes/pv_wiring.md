# Photocell references: SVC+PV or PV-only

## Choice

The core uses PV-only references. Each NMOS-gate photocell sits on the stage input and each
PMOS-gate photocell on the stage output, so every gate bias is V_PV from its own device's source
and never more. SVC+PV (NMOS cells on the stage output, PMOS cells on the stage input, as in
section 2 of "Differential-Drive CMOS Rectifier with Photovoltaic-Assist and Self-Vth-Cancellation
Schemes") stays a recorded option for a selectable bias strength. The wiring is the eight
photocell lines of rect_core, of benches/light.inc and of the photocell pulls in
benches/steady.inc, and the layout's photocell connections.

## Figures

Both wirings were run through `signoff sim` on the schematic core, pce_m15 and pce_m5 at tt, at ss
and 70 C and at ff and 0 C, with the steady-state procedure of that day (one 1 us free pass, then
three 0.6 us passes that move each gate by 0.4 of its isolator-equilibrium shift). The table gives
PCE in percent.

| Run | SVC+PV | PV-only |
|---|---|---|
| pce_m15, tt | 32.3 | 23.2 |
| pce_m15, ss 70 C | 0.01 | 10.6 |
| pce_m15, ff 0 C | 16.7 | 35.2 |
| pce_m5, tt | 26.7 | 41.2 |
| pce_m5, ss 70 C | 39.0 | 34.1 |
| pce_m5, ff 0 C | 19.0 | 45.8 |

SVC+PV is better at -15 dBm and the typical corner, but its bias grows with the stage voltage, so
it over-compensates at -5 dBm and at ff and 0 C. At ss and 70 C its successive passes drove the rail
down until the cascade stopped. A free 8 us run from the same estimate at ss and 70 C showed the
cause: the rail peaked at 1.39 V after 4 us and then fell, while the PMOS-gate bias node of stage 4
climbed from 40 mV below its reference to 0.3 V above it, charged by the isolators of its gates
against a reverse-biased photocell that only the photocurrent discharges. PV-only has no such
collapse and wins four of the six cases.

Neither wiring meets the -15 dBm row at ss and 70 C (15%), and that row stays pending.
