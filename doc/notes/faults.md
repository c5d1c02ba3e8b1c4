# Planted faults

## 1 Faults

Three deliberate slips are kept as patches under tests/faults/. signoff applies each one to a copy
of the project, reruns the check or row that its [[fault]] entry names, and counts the fault as
caught only if that check passes on the clean project and fails on the copy. A row is rerun at
every corner it names, so each circuit fault is aimed at a short bench with no mismatch samples.

The next table lists the faults, the slip each one plants and what catches it.

| Fault | Configuration | Slip | Caught by |
|---|---|---|---|
| missing_cross_via | signoff/rect_core.toml | layout/rect_core.py leaves out the via3 from each RF-node bar to its met4 crossing of the axis | lvs |
| photocell_area_m2 | signoff/sagharvest.toml | the NMOS-gate photocell in cells/pv_bias.spice is entered in m2 and m (area=49e-12 perim=28e-6) where the kit's junction diodes take um2 and um | spec:pv_units |
| ref_core_resistor_short | signoff/sagharvest.toml | the eight units of the core resistor chain in cells/ref_beta.spice are entered 85 um long in place of 850 um | spec:iq |

V_PV is a parameter of the loss model's gate bias, so the photocell slip moves the model's figure
too. The model's block benches were run at tt on the extracted core with its four NMOS-gate
photocells entered the same way (a scratch copy of the netlist, model/blocks.py and
harvest.solve at -15 dBm, 200 kOhm, 1 W/m²). V_PV went from 242.8 to 731.7 mV, the reverse loss
from 0.028 to 8.16 uW, and the model's PCE from 38.74% to 0.28% at a rail of 0.133 V. The CI fault
reruns only pv_units, on the schematic cell.

## 2 Figures

The next table gives the figure of each catching check on the clean and the faulted design. The
faulted figures come from each fault's own run under build/signoff/NAME/faults/FAULT/, the clean
ones from the command named in section 3.

| Fault | Figure | Corner | Clean | Faulted | Limit |
|---|---|---|---|---|---|
| missing_cross_via | LVS of rect_core | (none) | 92 devices and 15 ports match | 47 nets in the layout against 39 in the schematic | match |
| photocell_area_m2 | pv.v_pv_mv (mV) | tt | 242.89 | 731.99 | 20 to 500 |
| photocell_area_m2 | pv.v_pv_mv (mV) | ss | 361.94 | 810.49 | 20 to 500 |
| photocell_area_m2 | pv.v_pv_mv (mV) | ff | 57.178 | 603.42 | 20 to 500 |
| ref_core_resistor_short | iq.iq_na (nA) | tt, 1.2 V | 160.11 | 885.79 | at most 200 |

The photocell fault is caught with at least 103 mV to spare (ff), and the reference fault at 4.4
times the limit. With the short core chain, vref settles at 0.921 V in place of 0.472 V at tt, and
pg stays low.

## 3 Runs

The commands below were run from the project's root after `make layout extracted`. The faulted
circuit figures are also given by `signoff sim` on a scratch copy of the project with the patch
applied (`patch -p1`), with the same commands as the clean ones.

| Figures | Command | Wall time |
|---|---|---|
| clean pv, every corner | `signoff sim signoff/sagharvest.toml pv -j 2` | 0.9 s |
| clean iq | `signoff sim signoff/sagharvest.toml iq -j 2` | 2.8 s |
| faulted, both circuit faults | `signoff run signoff/sagharvest.toml --only faults -j 2` | 1.0 s (photocell_area_m2) and 2.8 s (ref_core_resistor_short) for the fault runs |
| clean and faulted, layout fault | `signoff run signoff/rect_core.toml --only faults -j 1` | 4.6 s in all |

With `--only faults` and no spec check in the same run, the faults check first runs the whole
clean specification on one core (build/signoff/sagharvest/faults/clean-spec/). That run is far
longer than the 60-minute time-out, so both circuit faults end in an error there although their own
runs fail the rows as intended. When spec runs in the same call, the faults check takes the spec
check's results instead. This was seen with `--only spec,faults` on a scratch configuration holding
only the pv_units and iq rows and the two faults, where both checks passed in 6.5 s. In the whole
CI run of commit ad3a03d (2026-12-24, clean clone) the faults check of signoff/sagharvest.toml
passed 2 of 2 items in 4 s, and that of signoff/rect_core.toml 1 of 1 in 2 s.

## 4 Slips that pass

Two smaller forms of the same slips stay inside their rows, which were tried with the commands
above on a scratch copy of the cell.

| Slip | Figure | Corner | Clean | Faulted |
|---|---|---|---|---|
| NMOS-gate photocell with ten times its area (area=490 perim=28) | pv.v_pv_mv (mV) | tt | 242.89 | 229.79 |
| one unit of the core resistor chain at 85 um | iq.iq_na (nA) | tt, 1.2 V | 160.11 | 175.15 |

The dark current of the 7 x 7 um junction is mostly its perimeter's, so its area alone moves V_PV
little. The same cell with ten times its perimeter (perim=280) gives 163.57 mV at tt and 11.07 mV
at ff, which fails pv_tt and pv_units, and with its junction reversed it reaches 11 to 13 V at the
three corners.
