| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Control blocks together at a 1.2 V rail, typical corner, schematic | at most 200 | 160.11 | nA | tt vdd=1.2 | 160.11 | 160.11 | met on the schematic |
| PCE at -15 dBm into 200 kOhm, PV 1 W/m2, extracted core | at least 15 | 29.964 | % | ff | 29.964 | 40.298 | met |
