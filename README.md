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

RESULTS_TABLE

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
