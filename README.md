# sagharvest

sagharvest is an RF energy-harvesting front end on SKY130 for the always-on domain of a
batteryless tag. A four-stage cross-coupled differential-drive rectifier converts a 920 MHz
differential signal of microwatts into a rail. Every rectifier gate is AC-driven by the opposite
RF phase and DC-biased by an on-chip junction photocell through an anti-parallel pair of long
diode-connected PMOS, which compensates the threshold voltage (SVC+PV, as in section 2 of
"Differential-Drive CMOS Rectifier with Photovoltaic-Assist and Self-Vth-Cancellation Schemes").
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

The first command installs the Python packages and runs the whole-chain testbench at the typical
corner; the second builds what needs building, runs the unit tests and the whole sign-off, and
prints the pending list.

```
python3 -m pip install numpy matplotlib pytest && signoff sim signoff/sagharvest.toml main --corner tt
make check
```

`signoff` is a tool that the project needs: it is not part of this repository, and it must be on
the PATH together with ngspice and the SKY130 kit under `$PDK_ROOT`. Its last line is the verdict,
and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in
signoff/pending. CI (`.ci/run`) runs `make check` on every landing.

## Results

The table gives every row of the specification from the CI run of 2026-12-23 on a clean clone (`bash .ci/run`, which runs `signoff run signoff/sagharvest.toml`; its spec/table.md). Every figure comes from the schematic: the core is not drawn yet, so a row that names the extracted core is judged on the schematic core. Worst is the figure at the corner named under Where. The rows of the project's own and the open items are in signoff/pending, and the sign-off run ends SIGNOFF OPEN.

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| PCE at -15 dBm into 200 kOhm, PV 1 W/m2, extracted core | at least 15 | 26.423 | % | ff | met on the schematic |
| rail drift over the last 1 us of settling, -15 dBm bench | at most 1 | 2.0871 | % | ss | missed on the schematic |
| Rail into 1 MOhm at -16 dBm, PV 1 W/m2, extracted core | at least 1.1 | 2.1318 | V | ff | met on the schematic |
| rail drift over the last 1 us of settling, -16 dBm bench | at most 1 | 1.1858 | % | ss | missed on the schematic |
| PCE at -5 dBm into 47 kOhm, PV 3 W/m2, extracted core (over-compensation and reverse leakage) | at least 10 | 30.553 | % | ff | met on the schematic |
| rail drift over the last 1 us of settling, -5 dBm bench | at most 1 | 0.11973 | % | ss | met on the schematic |
| Rail peak at 0 dBm into 1 MOhm, PV 3 W/m2, extracted core with schematic limiter | at most 1.9 | 1.5261 | V | ss | met on the schematic |
| rail drift over the last 1 us of settling, 0 dBm bench | at most 1 | 0.01364 | % | ff | met on the schematic |
| Rail from 0 V into 10 pF \|\| 1 MOhm passes 1.1 V after RF on at -10 dBm, PV bias at its operating point, extracted core | at most 1 | 0.64252 | us | ff | met on the schematic |
| PCE at -15 dBm into 200 kOhm, PV 1 W/m2, extracted core, slow process at 70 C | at least 15 | 22.012 | % | ss temp=70 | met on the schematic |
| rail drift over the last 1 us of settling, -15 dBm bench, slow process at 70 C | at most 1 | 0.74656 | % | ss temp=70 | met on the schematic |
| Rail into 1 MOhm at -16 dBm, PV 1 W/m2, extracted core, slow process at 70 C | at least 1.1 | 2.0349 | V | ss temp=70 | met on the schematic |
| rail drift over the last 1 us of settling, -16 dBm bench, slow process at 70 C | at most 1 | 0.9086 | % | ss temp=70 | met on the schematic |
| Rail from 0 V into 10 pF \|\| 1 MOhm passes 1.1 V at -10 dBm, extracted core, slow process at 70 C | at most 1 | 0.73316 | us | ss temp=70 | met on the schematic |
| PCE at -5 dBm into 47 kOhm, PV 3 W/m2, extracted core, fast process at 0 C | at least 10 | 35.173 | % | ff temp=0 | met on the schematic |
| rail drift over the last 1 us of settling, -5 dBm bench, fast process at 0 C | at most 1 | 0.076714 | % | ff temp=0 | met on the schematic |
| Power-good rising threshold, untrimmed, over corners and mismatch, schematic | at least 0.83, at most 1.07 | 0.84037 | V | ss sample 21 | met on the schematic |
| Power-good hysteresis, over corners and mismatch, schematic | at least 50, at most 150 | -6.8516 | mV | ss sample 21 | missed on the schematic |
| Switch closes after the rail crosses the rising threshold, on a 0 to 1.5 V ramp over 100 us, schematic | at least 0, at most 20 | 4.8 | us | ff | met on the schematic |
| Reference, divider, limiter, comparator and driver together at a 1.2 V rail, typical corner, schematic | at most 200 | 139.67 | nA | tt vdd=1.2 | met on the schematic |
| Whole chain: RF on to switched rail above 1.1 V, typical corner | at most 21 | 2.1176 | us | tt | met on the schematic |
| Whole chain: RF on to switched rail above 1.1 V, every corner | at most 21 | 2.8995 | us | ff | met on the schematic |
| Whole chain: rail peak from RF on until the end of the run, within the 0 to 1.9 V rail range | at most 1.9 | 1.6732 | V | ss | met on the schematic |
| Limiter loop phase margin, worst over the rail capacitance and shunt current ranges | at least 45 | 49.919 | deg | ff | met on the schematic |
| Reference within 1% of its final value after the rail steps from 0 V to vdd (1 us edge) | at most 20 | 15.557 | us | ff | met on the schematic |
| Loss model PCE at -15 dBm against the extracted transistors, \|difference\| in percentage points | at most 3 |  | pp |  | not measured |
| Differential S11 at 920 MHz and -15 dBm, typical corner, extracted | at most -10 | -38.164 | dB | tt | met on the schematic (stretch) |
| PCE at -20 dBm into 200 kOhm, PV 3 W/m2, typical corner | at least 25 | 22.52 | % | tt | missed on the schematic (stretch) |

The whole-chain bench prints its sequence, which the next table gives from the same run (schematic).

| Corner | Rail at 1.1 V | ref_ok | pg | vsw at 1.1 V | Rail peak |
|---|---|---|---|---|---|
| tt | 0.65 us | 1.36 us | 2.12 us | 2.12 us | 1.51 V |
| ss | 0.66 us | 1.61 us | 2.29 us | 2.29 us | 1.67 V |
| ff | 0.79 us | 1.23 us | 2.81 us | 2.90 us | 1.30 V |

Times are from RF on, and the rail peak covers the run up to 0.5 us after the switch closes.

![Whole-chain start-up at tt](doc/plots/main_tt.png)

The plot is made by scripts/plot_main.py from the waveforms that benches/main.sp writes.

## Blocks

The table lists the blocks, one subcircuit each in cells/.

| Block | Ports | Function |
|---|---|---|
| rect_stage | rfp rfn vin vout nb pb vss | one differential-drive stage with its four gate couplings and isolators |
| isolator | gate bias body | anti-parallel pair of long diode-connected PMOS in one nwell on the bias node |
| pv_bias_n, pv_bias_p | ref bias well | 7 x 7 um photocell with its hold capacitor, for NMOS and PMOS gates |
| rect_core | rfp rfn vss vrail v1 v2 v3 nb1..nb4 pb1..pb4 | four stages, eight photocells and the smoothing capacitors |
| ref_beta | vdd vss vref nbias ref_ok | weak-inversion beta multiplier with start-up and a valid flag |
| divider | vdd vss t_lim t_on t_off | res_xhigh_po string, 31 MOhm |
| limiter | vdd vss vref tap nbias ref_ok | OTA-driven NMOS shunt with a lead RC, and a coarse clamp |
| pgcomp | vdd vss vref t_on t_off nbias ref_ok pg | comparator with hysteresis from the divider taps |
| loadsw | vdd vss pg vsw | driver and PMOS switch from the rail to vsw |
| sagharvest | rfp rfn vrail vsw pg vss v1 v2 v3 nb1..nb4 pb1..pb4 | the whole front end, wiring only |

## Tree

| Folder | Contents |
|---|---|
| cells/ | the subcircuits |
| benches/ | ngspice testbenches and their shared includes (source, L-match, light, steady state) |
| scripts/ | kit table sweeps and the generator of benches/steady.inc |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests of the project's own measurement and table code |
| doc/ | design review and design notes |

`make tables` writes gm/ID and on-resistance tables of the kit's devices to build/tables, from
which the devices are sized. `make steady` regenerates benches/steady.inc and fails if the
committed file differs. `make crossings` runs the shortest benches at the range crossings outside
CI.
