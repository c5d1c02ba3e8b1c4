# Locked rows of the datasheet table's test configuration

[[spec]]
name = "pce_m15"
figure = "pce_m15.pce_pct"
min = 15
unit = "%"
about = "PCE at -15 dBm into 200 kOhm, PV 1 W/m2, extracted core"

[[spec]]
name = "iq"
figure = "iq.iq_na"
max = 200
unit = "nA"
about = "Control blocks together at a 1.2 V rail, typical corner, schematic"

[[spec]]
name = "model_pce"
figure = "model.pce_err_pp"
max = 3
unit = "pp"
about = "Loss model PCE at -15 dBm against the extracted transistors, |difference| in percentage points"
