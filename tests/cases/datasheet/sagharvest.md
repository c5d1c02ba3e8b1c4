| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PCE at -15 dBm into 200 kOhm, PV 1 W/m2, extracted core | at least 15 | 29.964 | % | ff | 29.964 | 40.298 | met |
| Control blocks together at a 1.2 V rail, typical corner, schematic | at most 200 | 160.11 | nA | tt vdd=1.2 | 160.11 | 160.11 | met on the schematic |
| Loss model PCE at -15 dBm against the extracted transistors, \|difference\| in percentage points | at most 3 |  | pp |  |  |  | not measured |
| Power-good rising threshold over corners and mismatch, schematic | at least 0.83, at most 1.07 | 0.87964 | V | ss sample 23 | 0.87964 | 0.99297 | met on the schematic |
