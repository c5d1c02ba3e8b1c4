# sagharvest

sagharvest is an RF energy-harvesting front end on SKY130 for the always-on domain of a
batteryless tag. A four-stage cross-coupled differential-drive rectifier converts a 920 MHz
differential signal of microwatts into a rail. Every rectifier gate is AC-driven by the opposite
RF phase and DC-biased by an on-chip junction photocell through an anti-parallel pair of long
diode-connected PMOS, which compensates the threshold voltage (the PV assist of section 2 of
"Differential-Drive CMOS Rectifier with Photovoltaic-Assist and Self-Vth-Cancellation Schemes",
with each photocell on its own stage node and no self-Vth-cancellation, doc/notes/pv_wiring.md).
A beta-multiplier reference serves a shunt limiter and a power-good comparator that share one
divider, and the comparator drives a PMOS load switch for the microcontroller rail.

```
 source          off-chip L-match     rect_core                                          vrail
 100 ohm ──rfp──[ L/2, Q 30 ]──┐                                                   ┌────┬───────┬────────┐
 920 MHz ──rfn──[ L/2, Q 30 ]──┴──► stage1 ─v1─ stage2 ─v2─ stage3 ─v3─ stage4 ────┘    │       │        │
                                      gate bias from eight photocells              divider  limiter  loadsw ──► vsw
                                                                                       │ │ │    ▲  ▲      ▲
                                                                                       │ │ └────┘  │      │
                                   ref_beta ──── vref, nbias, ref_ok ──────────────────┼─┼─────────┤      │
                                                                                       └─┴──► pgcomp ─────┴──► pg
```

## Quick start

The first command installs the Python packages, draws and extracts the rectifier core, and runs
the whole-chain testbench at the typical corner; the second builds what needs building, runs the
unit tests and the whole sign-off of both configurations, and prints the pending list.

```
python3 -m pip install numpy scipy matplotlib pytest gdstk && make layout extracted && signoff sim signoff/sagharvest.toml main --corner tt
make check
```

`signoff` is a tool that the project needs: it is not part of this repository, and it must be on
the PATH together with ngspice, Magic, netgen and the SKY130 kit under `$PDK_ROOT`. Its last line
is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed stands in signoff/pending. CI (`.ci/run`) runs `make check` on every landing.

## Results

The table gives every row from the CI run of commit c917523 on a clean clone (2026-12-25, `bash
.ci/run` with an empty HOME, which runs `signoff run` on signoff/sagharvest.toml and then on
signoff/rect_core.toml; each one's spec/table.md). Worst is the figure at the corner named under
Where. Status is signoff's own: a row marked "on the schematic" ran on schematic netlists of the
control blocks, and every other row that instantiates rect_core simulated the extracted core (the
pv and isolator benches instantiate the core's photocell and isolator subcircuits from their
schematic files). sagharvest.toml ended SIGNOFF OPEN in that run: 53 of 55 spec items passed, both
planted circuit faults were caught, and the two misses, rail_step_peak (no value at ff) and
ref_dip_recover (21.6 us at ss), stand in signoff/pending. The PCE row at -20 dBm is a stretch row
and gates nothing. The loss model met model_pce at every corner.

The rows rail_dropout_peak and rail_dropout_peak_ff_cold came after that run and are not in the
table. The rail exceeds 1.9 V at 0 dBm after an RF dropout at fast process and 0 C. After a 4 us
carrier dropout it peaks at 1.947 V at ff and 0 C, against 1.816 V at tt and 1.563 V at ss, in
`signoff sim signoff/sagharvest.toml rail_dropout --corner tt,ss` and `--corner ff --at temp=0` on
the present cells (extracted core, schematic control blocks). The miss stands in signoff/pending,
and doc/notes/rail_dropout.md gives its cause and the attempts to mend it.

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| PCE at -15 dBm into 200 kOhm, PV 1 W/m2, extracted core | at least 15 | 29.964 | % | ff | met |
| rail drift over the last 1 us of settling, -15 dBm bench | at most 1 | 0.47954 | % | tt | met |
| Rail into 1 MOhm at -16 dBm, PV 1 W/m2, extracted core | at least 1.1 | 2.427 | V | ff | met |
| rail drift over the last 1 us of settling, -16 dBm bench | at most 1 | 0.36265 | % | tt | met |
| PCE at -5 dBm into 47 kOhm, PV 3 W/m2, extracted core (over-compensation and reverse leakage) | at least 10 | 30.396 | % | ff | met |
| rail drift over the last 1 us of settling, -5 dBm bench | at most 1 | 0.61737 | % | ss | met |
| Rail peak at 0 dBm into 1 MOhm, PV 3 W/m2, extracted core with schematic limiter | at most 1.9 | 1.6753 | V | ss | met on the schematic |
| rail drift over the last 1 us of settling, 0 dBm bench | at most 1 | 0.0011649 | % | ff | met on the schematic |
| Rail from 0 V into 10 pF \|\| 1 MOhm passes 1.1 V after RF on at -10 dBm, PV bias at its operating point, extracted core | at most 1 | 0.67398 | us | ss | met |
| PCE at -15 dBm into 200 kOhm, PV 1 W/m2, extracted core, slow process at 70 C | at least 15 | 24.215 | % | ss temp=70 | met |
| rail drift over the last 1 us of settling, -15 dBm bench, slow process at 70 C | at most 1 | 0.47617 | % | ss temp=70 | met |
| Rail into 1 MOhm at -16 dBm, PV 1 W/m2, extracted core, slow process at 70 C | at least 1.1 | 2.3449 | V | ss temp=70 | met |
| rail drift over the last 1 us of settling, -16 dBm bench, slow process at 70 C | at most 1 | 0.33895 | % | ss temp=70 | met |
| Rail from 0 V into 10 pF \|\| 1 MOhm passes 1.1 V at -10 dBm, extracted core, slow process at 70 C | at most 1 | 0.76306 | us | ss temp=70 | met |
| PCE at -5 dBm into 47 kOhm, PV 3 W/m2, extracted core, fast process at 0 C | at least 10 | 34.068 | % | ff temp=0 | met |
| rail drift over the last 1 us of settling, -5 dBm bench, fast process at 0 C | at most 1 | 0.017331 | % | ff temp=0 | met |
| Power-good rising threshold, untrimmed, over corners and mismatch, schematic | at least 0.83, at most 1.07 | 0.86662 | V | ss sample 23 | met on the schematic |
| Power-good hysteresis, over corners and mismatch, schematic | at least 50, at most 150 | 123.6 | mV | ss sample 19 | met on the schematic |
| Switch closes after the rail crosses the rising threshold, on a 0 to 1.5 V ramp over 100 us, schematic | at least 0, at most 20 | 4.6733 | us | ff | met on the schematic |
| Reference, divider, limiter, comparator and driver together at a 1.2 V rail, typical corner, schematic | at most 200 | 195.27 | nA | tt vdd=1.2 | met on the schematic |
| Whole chain: RF on to switched rail above 1.1 V, typical corner | at most 21 | 3.7925 | us | tt | met on the schematic |
| Whole chain: RF on to switched rail above 1.1 V, every corner | at most 21 | 4.1867 | us | ss | met on the schematic |
| Whole chain: rail peak from RF on until the end of the run, within the 0 to 1.9 V rail range | at most 1.9 | 1.4625 | V | ss | met on the schematic |
| Limiter loop phase margin, worst over the rail capacitance and shunt current ranges | at least 45 | 58.605 | deg | ss | met on the schematic |
| Reference within 1% of its final value after the rail steps from 0 V to vdd (1 us edge) | at most 20 | 11.147 | us | ff | met on the schematic |
| Loss model PCE at -15 dBm against the extracted transistors, \|difference\| in percentage points | at most 3 | 1.5311 | pp | ss | met |
| Differential S11 at 920 MHz and -15 dBm, typical corner, extracted | at most -10 | -23.59 | dB | tt | met (stretch) |
| PCE at -20 dBm into 200 kOhm, PV 3 W/m2, typical corner | at least 25 | 24.221 | % | tt | missed (stretch) |
| Open-circuit photocell voltage at 1 W/m2, every corner (an m2 entry shows about 730 mV) | at least 20, at most 500 | 57.178 | mV | ff | met |
| Open-circuit voltage of the NMOS-gate photocell at 1 W/m2, typical corner | at least 200, at most 280 | 242.89 | mV | tt | met |
| Largest projected final move of a photocell or gate node, -15 dBm bench | at most 5 | 1.7045 | mV | tt | met |
| Largest projected final move of a photocell or gate node, -15 dBm bench, slow process at 70 C | at most 5 | 1.2249 | mV | ss temp=70 | met |
| Largest projected final move of a photocell or gate node, -16 dBm bench | at most 5 | 1.7973 | mV | ss | met |
| Largest projected final move of a photocell or gate node, -16 dBm bench, slow process at 70 C | at most 5 | 0.87183 | mV | ss temp=70 | met |
| Largest projected final move of a photocell or gate node, -5 dBm bench | at most 5 | 1.1186 | mV | tt | met |
| Largest projected final move of a photocell or gate node, -5 dBm bench, fast process at 0 C | at most 5 | 0.41164 | mV | ff temp=0 | met |
| Largest projected final move of a photocell or gate node, 0 dBm bench | at most 5 | 1.7896 | mV | ss | met on the schematic |
| Divider tap t_lim less vref, averaged over the measured window, 0 dBm bench; holds the rail figures to the limiter's own balance | at least -5, at most 5 | 3.8092 | mV | ff | met on the schematic |
| Gate DC offset from its bias node at the -15 and -5 dBm gate swings, bias -0.3 to 2.1 V, schematic | at most 20 | 12.422 | mV | ss | met |
| Gate DC offset from its bias node, slow process at 70 C | at most 20 | 11.692 | mV | ss temp=70 | met |
| Gate DC offset from its bias node, fast process at 0 C | at most 20 | 12.916 | mV | ff temp=0 | met |
| Gate-node time constant through the isolator at zero offset, 100 carrier periods | at least 110 | 2109.6 | ns | ff | met |
| DC current drawn from the bias node, bias -0.2 to 2.1 V, 27 C | at most 1.5 | 0.00010096 | pA | tt | met |
| Rail peak on RF steps to 0 dBm from standby, -30 dBm and -15 dBm, whole chain | at most 1.9 |  | V |  | not measured |
| Rail peak on a 0.1 to 1 mA rectifier step from standby into 5 pF \|\| 1 MOhm | at most 1.9 | 1.8567 | V | tt | met on the schematic |
| Peak shunt current while ref_ok is held low and the rail ramps to 1.5 V | at most 1 | 0.036578 | uA | ff | met on the schematic |
| Limiter current at a 1.2 V rail, typical corner, schematic | at most 30 | 1.8207 | nA | tt | met on the schematic |
| Rail peak over 40 us from 0 V, control chain on the -10 and 0 dBm Norton fits, 10 pF \|\| 1 MOhm | at most 1.9 | 1.8141 | V | ss | met on the schematic |
| Largest vref error from its final value, 20 to 40 us after the source turns on | at most 2 | 1.4376 | % | tt | met on the schematic |
| Rail peak over 10 us after a step from the -15 dBm to the 0 dBm Norton fit on a regulated rail | at most 1.9 | 1.6685 | V | ss | met on the schematic |
| Rail from 0 V into 10 pF \|\| 1 MOhm passes 1.1 V at -10 dBm, every mismatch sample, extracted core | at most 1 | 0.6778 | us | ss sample 6 | met |
| Rail with 1 mA into the limiter, reference and divider, over corners and mismatch | at most 1.9 | 1.714 | V | tt sample 10 | met on the schematic |
| vref against its settled value after a 100 ms rail ramp, no initial conditions | at most 1 | 0.0002595 | % | ss | met on the schematic |
| ref_ok at the end of a 100 ms rail ramp, no initial conditions (lowest rail 0.8 V) | at least 0.7 | 0.79988 | V | ss | met on the schematic |
| vref back within 1% after the rail dips to 0.3 V for 20 us, as fast as the start-up row | at most 20 | 21.623 | us | ss | missed on the schematic |
| Power-good rising threshold, mean and 3 sigma over mismatch, every corner, schematic | at least 0.83, at most 1.07 | 0.85145 | V | ss, 3sigma of 30 samples | met on the schematic |
| Reference within 1% of its final value after the rail step, every mismatch sample | at most 20 | 19.968 | us | ss sample 23 | met on the schematic |

signoff/rect_core.toml ended SIGNOFF PASS in the same run: DRC clean, LVS matched, the planted
layout fault caught, and its own row met on the extracted core.

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| Rail from 0 V into 10 pF \|\| 1 MOhm passes 1.1 V after RF on at -10 dBm, extracted core | at most 1 | 0.67398 | us | ss | met |

The whole-chain bench prints its sequence, which the next table gives from the same run.

| Corner | Rail at 1.1 V | ref_ok | pg | vsw at 1.1 V | Rail peak |
|---|---|---|---|---|---|
| tt | 0.69 us | 0.99 us | 3.60 us | 3.79 us | 1.33 V |
| ss | 0.72 us | 1.23 us | 3.99 us | 4.19 us | 1.46 V |
| ff | 1.30 us | 0.81 us | 3.27 us | 3.42 us | 1.29 V |

Times are from RF on, and the rail peak covers the run up to 0.5 us after the switch closes.

![Whole-chain start-up at tt](doc/plots/main_tt.png)

The plot is made by scripts/plot_main.py from the waveforms that benches/main.sp wrote at tt in the
CI run of commit 9046208 (extracted core, schematic control blocks).

## Loss model

model/harvest.py solves the front end one carrier cycle at a time from the rectifying devices' own
I-V tables, stacks the four stages into the rail and feeds the core's admittance back into the
L-match (doc/notes/loss_model.md). Its parameters come from block benches that model/blocks.py
runs on the netlist under test at each corner. The model bench (model/bench.py, bench "model")
runs them, the model at -15 dBm and the transistor pce_m15 of the same netlist, and prints
model_pce_pct, pce_pct and pce_err_pp for the model_pce row. The datasheet
([doc/datasheet.rst](doc/datasheet.rst)) gives the curves of `make -j3 sweeps` and explains the
high-power roll-off from the model's loss breakdown.

![PCE against input power](doc/plots/pce_power.png)

The plot is made by scripts/plot_sweeps.py from the run of `make -j3 sweeps` of 2026-12-24: the
loss model at every corner with the extracted core's parameters, and transistor points of the
extracted core at tt.

## Blocks

The table lists the blocks, one subcircuit each in cells/.

| Block | Ports | Function |
|---|---|---|
| rect_stage | rfp rfn vin vout nb pb vss | one differential-drive stage with its four gate couplings and isolators |
| isolator | gate bias body | anti-parallel pair of long diode-connected PMOS in one nwell on the bias node |
| pv_bias_n, pv_bias_p | ref bias well | 7 x 7 um photocell with its hold capacitor, for NMOS and PMOS gates |
| rect_core | rfp rfn vss vrail v1 v2 v3 nb1..nb4 pb1..pb4 | four stages, eight photocells and the smoothing capacitors, drawn by layout/rect_core.py |
| ref_beta | vdd vss vref nbias ref_ok | weak-inversion beta multiplier with start-up and a valid flag |
| divider | vdd vss t_lim t_on t_off | res_xhigh_po string, 31 MOhm |
| limiter | vdd vss vref tap nbias ref_ok | NMOS shunt driven by an OTA of unit devices whose tail follows the shunt current, a lead capacitor, an edge hold for the hand-over at ref_ok, and a coarse clamp |
| clamp_detect | vdd vss en trip | the coarse clamp's level detector, a standard-Vt against an lvt NMOS with an edge path |
| pgcomp | vdd vss vref t_on t_off nbias ref_ok pg | comparator with hysteresis from the divider taps |
| loadsw | vdd vss pg vsw | driver and PMOS switch from the rail to vsw |
| sagharvest | rfp rfn vrail vsw pg vss v1 v2 v3 nb1..nb4 pb1..pb4 | the whole front end, wiring only |

The rectifier core is drawn, 179.1 by 147.6 um (0.026 mm²), with each stage mirrored about its
rfp/rfn axis, the NMOS of stages 2 to 4 in deep-nwell pockets on their stage input, and a met5
shield over the transistors and isolators only (doc/notes/layout.md). The plot is made by
layout/plot_layout.py from build/gds/rect_core.gds.

![Rectifier core layout](doc/plots/rect_core_layout.png)

## Tree

| Folder | Contents |
|---|---|
| cells/ | the subcircuits |
| layout/ | the gdstk script of the rectifier core, the photocell patch of its extracted netlist and the layout plot |
| benches/ | ngspice testbenches and their shared includes (source, L-match, light, steady state) |
| model/ | the loss model (harvest.py), its block benches (blocks.py), the model bench (bench.py) and the sweeps (sweeps.py) |
| scripts/ | kit table sweeps, the waveform and sweep plots, the datasheet's row table and the control blocks' area estimate |
| signoff/ | the two sign-off configurations, the locked limits and the pending list |
| tests/ | unit tests of the project's own measurement, model, table and netlist code, and the planted faults |
| doc/ | the datasheet ([doc/datasheet.rst](doc/datasheet.rst)), design review, design notes and plots |

`make tables` writes gm/ID and on-resistance tables of the kit's devices to build/tables, from
which the devices are sized. `make layout` writes build/gds/rect_core.gds, and `make extracted`
writes the extracted netlist that every conversion bench simulates. `make crossings` runs the
shortest benches at the range crossings outside CI. `make -j3 sweeps` runs the loss model's
curves at every corner with four transistor points at tt, and `make mismatch` runs pce_m15 over ten
mismatch samples at tt and ff, both outside CI. `make datasheet` writes the datasheet's row table
from the last local sign-off run.
