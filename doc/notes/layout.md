# Rectifier core layout

The core is drawn as one top cell, rect_core, by layout/rect_core.py (gdstk, `make layout`). Every
device is drawn from kit layers by a few functions of that script (a MOS pair, a single MOS, a MIM,
a photocell, a tap and a via stack), and the wiring is drawn shape by shape. The plot below is made
by layout/plot_layout.py from the GDS (`make plot-layout`).

![rect_core layout](../plots/rect_core_layout.png)

## 1 Floorplan

The four stages stand in a row from the RF pins (left) to vrail (right), one 36 um column each.
Every stage is mirrored about a horizontal axis: the rfp half (node a) lies above it and the rfn
half (node b) below. On the axis, the two NMOS share one source strip on vin and the two PMOS one
source strip on vout, so the stage chain runs along the axis as one met1 line. The drains rise to
a met3 bar of their own half, the coupling capacitor Cc sits above (or below) its devices with
its bottom plate on the RF bus, and the gate capacitors and isolators of that half sit beside it.
Each half's gate capacitors are driven by the other half's node, so a and b cross the axis on met4
at x = 17.2 and 18.2 um of the column. The two crossings have the same layers and length, which is
where the halves differ from exact mirror images.

The table gives the placement of each part.

| Part | Place | Notes |
|---|---|---|
| Rectifier NMOS pair (3/0.35) | axis, x 4.6 to 7.6 um | stages 2 to 4 in a pwell pocket on vin, deep nwell 15 x 10 um tied to vout through the PMOS well |
| Rectifier PMOS pair (4/0.35) | axis, x 10.6 to 14.6 um | nwell on vout, the ring of the NMOS pocket |
| Isolators | x 20.6 to 32.1 um, 1.5 to 7.1 um off the axis | each pair in its own nwell on nb or pb, 4.5 um from every deep nwell |
| Cc (15.8 um) | 9.2 to 25 um off the axis | bottom plate joined to the rfp or rfn bus (met3) |
| Cg (5 and 5.5 um) | x 19 to 31.5 um, 9.5 to 15 um off the axis | top plate on the gate, bottom plate on the driving node (a or b) |
| NMOS-gate photocells, hold capacitors | above the rfp bus | p+ in an nwell on the stage input |
| PMOS-gate photocells, hold capacitors | below the rfn bus | n+ in pwell pockets of one deep-nwell strip tied to vrail |
| v1 to v3 smoothing capacitors | beside the PMOS-gate photocells | bottom plates on a met3 vss bus |
| vrail smoothing capacitor (31.6 um) | beyond stage 4 | |
| Shield | met5 over the transistors (within 0.95 um of the axis) and over each isolator, on vss | the RF-node bars and crossings are left open |

Between two columns, three met2 lines (nb_k, pb_k and v_k) run the full height of the stage row,
so each line is its own mirror image and both halves see the same wiring. A photocell junction is
contacted by one licon in a corner, and its li leaves the junction at once: 0.05 um² of li covers
the 49 um² junction, and no other layer of metal lies over it. Every port is labelled on met2 (nb,
pb, v1 to v3, vrail, vss) or met3 (rfp, rfn) in the top cell.

## 2 Area

The cell measures 179.1 by 147.6 um, 26,435 um² (rect_core.area_um2 of `signoff run
signoff/rect_core.toml`). The MIM capacitors take 10,190 um² of it, and the hold capacitors
(27.4 um) are the largest single items.

## 3 Checks

The table gives the results of `signoff run signoff/rect_core.toml` on the committed script.

| Check | Tool | Result |
|---|---|---|
| DRC | kit KLayout deck and Magic full rules | no violation |
| LVS | Magic extraction, netgen | match, every device size within 1% |
| pex | Magic, capacitance only | build/extracted/rect_core.spice |
| rise_m10 | extracted core, tt, ss, ff | within 1 us at every corner (section 4) |
| Fault missing_cross_via | LVS | caught |

Density and antenna rules are not run. The layout fault (tests/faults/missing_cross_via.patch)
leaves out the via3 that takes each RF-node bar to its axis crossing, so the gate capacitors of
the other half float, and LVS fails on it.

## 4 Extraction

Magic extracts every schematic device with its kit model, and no junction diode for the wells.
It gives the wells' junctions as capacitors instead, which replace the ideal elements that LVS
refuses: the isolator nwells to the substrate (cwell, about 17 fF on each nb and pb node with its
wiring), the photocell pockets to their deep nwell (cpocket, 17 to 23 fF from each v_k to vrail)
and the deep nwell to the substrate (the former ps2dn diode on vrail). The schematic therefore
carries no wire load and no well capacitance, and is simulated without them. Its gate capacitors
name the gate first, because the top plate is on the gate as drawn.

The next table compares the extracted capacitance of one stage's nodes with the estimates that
the schematic carried before the layout (build/extracted/rect_core.spice, stage 1).

| Node | Estimate | Extracted, to vss | Extracted, total |
|---|---|---|---|
| rfp, rfn | 42 fF | 29 fF | 122 fF (89 fF of it across the four Cc) |
| a, b | 4 fF | 6.6 fF | 39 fF |
| gn1, gn2 | 1 fF | 3.2 fF | 8.5 fF |
| gp1, gp2 | 1 fF | 1.7 fF | 7.9 fF |

The extracted netlist simulated by both configurations is build/extracted/rect_core_pex.spice,
which `make extracted` writes from Magic's netlist with rs_int=0 on the eight photocells (section
5.3). The RF pins' 122 fF detuned the L-match that had been found on the schematic, so the match was
found again on this netlist (doc/notes/lmatch.md). The rise_m10 figures on the extracted core
follow, each from that corner's run.log of `signoff sim signoff/sagharvest.toml rise_m10 --corner
tt,ss,ff` after that retune.

| Corner | Extracted core |
|---|---|
| tt | 0.63 us |
| tt, 70 C | 0.71 us |
| ss, 0 C | 0.67 us |
| ss, 70 C | 0.76 us |

Before the retune the same bench gave 0.74, 0.91, 0.80 and 1.02 us, and the ss and 70 C figure
missed the locked rise_m10_ss_hot row (section 5.4).

## 5 Failures

### 5.1 Metal4 spacing at the axis crossings

The first GDS had 12 KLayout and 72 Magic violations of met4 spacing (m4.2). The two RF-node
crossings were 0.6 um wide at 0.8 um pitch, because an edit of the second crossing's position did
not land. A 1.0 um pitch fixed it. A later move of the b crossing to 18.5 um broke the 0.4 um
spacing to the wide met4 of the gate capacitors (m4.5ab), so it stays at 18.2 um.

### 5.2 RF bus tab

Narrowing the RF buses from 2 to 0.8 um left the Cc plate tabs 0.1 um short of the bus (m3.2).
Each tab now runs to the bus centre line. The narrower bus took 1 fF from each RF pin.

### 5.3 Extracted photocells and rs_int

Magic writes the photocells with area and perimeter but no rs_int, and the kit's default series
resistance of under a nano-ohm then applies. The rise_m10 runs at tt, at 27 C and 70 C, took 3.6
minutes on that netlist against about 20 s a run with rs_int=0, and tt gave 1.10 us with the rail
at 1.01 V at 1 us, against 0.81 us and 1.31 V with rs_int=0 on the same netlist. layout/pex_diodes.py adds rs_int=0 to every extracted junction
diode, and both configurations simulate its output through the cell's `extracted` key. The
rect_core configuration's [vars] pex is cleared while `signoff extract` writes Magic's netlist,
because the key must name an existing file.

### 5.4 rise_m10 at ss and 70 C on the extracted core

The first drawn core passed 1.1 V only 1.19 us after RF on at ss and 70 C (rail 0.94 V at 1 us),
against 0.70 us for the schematic core at tt and 70 C. Its gate nodes carried 10 fF each and its
internal nodes 8.5 fF to vss, against estimates of 1 and 4 fF. The deck of that run was rerun by
hand with ngspice, with groups of extracted capacitors removed or scaled in a copy of its netlist
(an earlier netlist with 2 um RF buses, rail 0.92 V at 1 us). The table gives the results.

| Netlist at ss, 70 C | t_rise | Rail at 1 us |
|---|---|---|
| extracted, 2 um RF buses | not reached | 0.92 V |
| without the gate-node capacitors | 0.81 us | 1.33 V |
| without the a and b capacitors | 0.75 us | 1.42 V |
| without the RF pins' capacitance to vss | 0.88 us | 1.23 V |
| without the Cc fringe (rfp to a, rfn to b) | not reached | 0.93 V |
| gate-node capacitors, but those to a and b, at 0.6 times | 1.04 us | 1.06 V |
| the same, and a and b to vss at 0.6 times | 0.93 us | 1.16 V |

Both the gate nodes and the internal nodes count, so three changes were made. The next table
gives each one's figure from `signoff sim signoff/sagharvest.toml rise_m10 --corner ss`.

| Change | Gate node gn1 (total, to vss) | Node a to vss | t_rise at ss, 70 C |
|---|---|---|---|
| first layout | 10.3 fF, 4.1 fF | 8.5 fF | 1.19 us |
| met5 shield over the transistors and isolators only, not over the a and b wiring | 10.0 fF, 3.8 fF | 5.9 fF | 1.03 us |
| Cg top plate on the gate, bottom plate on a or b | 9.1 fF, 3.2 fF | 6.7 fF | 1.025 us |
| NMOS gate route on met2 instead of met1 | 8.5 fF, 3.2 fF | 6.6 fF | 1.022 us |

The a and b bars were also tried on met4, away from the gate routes below them. That moved 0.1 fF
of wrong-phase coupling off the gates and added 0.2 fF from a to vss, so the bars stay on met3.

The row was still missed by 2%. What remains on each NMOS gate is mostly its 32 um route to its
isolator and gate capacitor, which the 4.5 um spacing between an isolator's nwell and the
stage's deep nwell sets. A hand run with the NMOS gates' capacitance to nodes other than a and b
at 0.7 times gave 0.98 us, and the same on the PMOS gates 0.99 us. The fourth attempt found the
L-match again on the extracted core, and the row is met at 0.76 us (section 4).

### 5.5 pce_m15 on the extracted core

The first drawn core and the final layout both gave unconverged figures under the earlier
steady-state procedure (11.8% and 17.4% at tt). With the converged procedure of benches/steady.inc
the final layout read 17.6% at tt and 9.3% at tt and 70 C with the schematic's L-match, both with
bias residuals under 1 mV (`signoff sim signoff/sagharvest.toml pce_m15 --corner tt`). The loss was
the detuned match: found again on the extracted core, the s11 bench at tt reads 38.3% and -23.6 dB,
and pce_m15 at ss reads 40.3% (24.2% at 70 C).
