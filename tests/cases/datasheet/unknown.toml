# Test configuration with a row that the source mapping does not know

[[spec]]
name = "pce_nokit"
figure = "pce_nokit.pce_pct"
min = 15
unit = "%"
about = "PCE at -15 dBm into 200 kOhm, PV 1 W/m2, extracted core"
