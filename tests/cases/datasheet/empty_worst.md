| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PCE at -15 dBm into 200 kOhm, PV 1 W/m2, extracted core | at least 15 |  | % | ff | 29.964 | 40.298 | met |
