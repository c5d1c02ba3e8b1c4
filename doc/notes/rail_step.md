# rail_step testbench

## 1 Testbench

benches/rail_step.sp steps the RF source to 0 dBm at 0.5 us and runs to 1 us after the step, in
four cases on the whole chain: from standby, from -30 dBm and from -15 dBm with the on-chip
smoothing alone, and from standby with 10 pF of storage. The rectifier core is the extracted
netlist and the control blocks are their schematics. The bench prints the highest rail of the four
cases (vrail_peak_v, row rail_step_peak) and the largest |VDS| and |VGS| of the rectifier devices.
It runs at a reltol of 1e-4, ten times tighter than the configuration's default (section 3).

## 2 Figures

The table gives the figures of `signoff sim signoff/sagharvest.toml rail_step --corner C -j 1`,
each read from that corner's run.log, at the default reltol of 1e-3 and at 1e-4. The run time is
the wall time of the command on a machine shared with other runs.

| Corner | reltol | vrail_peak_v (V) | peak_off_v | peak_m30_v | peak_m15_v | peak_store_v | max_vds_v | max_vgs_v | Run time |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1e-3 | 1.7339 | 1.6486 | 1.6486 | 1.7339 | 1.6913 | 0.9621 | 0.9140 | 517 s |
| tt | 1e-4 | 1.7337 | 1.6486 | 1.6486 | 1.7337 | 1.6913 | 0.9623 | 0.9016 | 458 s |
| ss | 1e-3 | 1.9210 | 1.8694 | 1.8695 | 1.8988 | 1.9210 | 0.9809 | 1.1019 | 452 s |
| ss | 1e-4 | 1.9208 | 1.8694 | 1.8694 | 1.8981 | 1.9208 | 0.9840 | 1.0766 | 424 s |
| ff | 1e-3 | stops at 0.673 us in the -30 dBm case | | | | | | | 437 s to the stop |
| ff | 1e-4 | 1.3956 | 1.3374 | 1.3375 | 1.3956 | 1.3413 | 0.9519 | 0.6977 | 543 s |

The rail peaks move by less than 1 mV with the tighter tolerance. The gate stress moves by 12 mV
at tt and 25 mV at ss, as expected of the gates, nodes with picoampere paths that the default
tolerance lets drift (doc/notes/simulator.md). The ss peak still misses the 1.9 V limit, on the
standby step with 10 pF of storage, as it did before (doc/notes/limiter_clamp.md).

## 3 Failure: time step too small at ff

At the default reltol the ff run stopped at 0.673 us in the -30 dBm case with a time step too small,
naming the internal node dbody of xloadsw.xmn_limit2, while the schematic core ran every case to
its end (doc/notes/loadsw.md, section 5).

### 3.1 Runs

The stop was narrowed with scratch decks, not kept, made from the deck that `signoff sim
signoff/sagharvest.toml rail_step --corner ff -j 1` wrote (spec/rail_step/ff/run.sp of its run
folder). Each runs the -30 dBm case alone to 0.72 us on one ngspice thread, with the core netlist
or one option changed. The extracted netlist is build/extracted/rect_core_pex.spice, whose 286
capacitors are grouped by the nodes they join. The next table gives the end of each run and the
rail peak up to it.

| Scratch run | Core | Options | End (us) | Rail peak (V) |
|---|---|---|---|---|
| base | extracted | default | stop at 0.6856 | 1.3000 |
| sch | schematic | default | 0.72 | 1.3327 |
| nocw | extracted, no capacitors | default | 0.72 | 1.3327 |
| cwcpl | extracted, coupling capacitors only | default | 0.72 | 1.3339 |
| cwgnd | extracted, capacitors to vss only | default | stop at 0.6780 | 1.2872 |
| g1 | no capacitors but vrail to vss | default | 0.72 | 1.3313 |
| gno1 | every capacitor to vss but vrail's | default | stop at 0.6562 | 1.2319 |
| g2, g4, g5 | no capacitors but v1 to v3, rfp and rfn, or the stage nodes to vss | default | 0.72 | 1.3327 to 1.3333 |
| g3 | no capacitors but nb1 to nb4 and pb1 to pb4 to vss | default | stop at 0.6920 | 1.3159 |
| g3n | no capacitors but nb1 to nb4 to vss | default | 0.72 | 1.3327 |
| g3p | no capacitors but pb1 to pb4 to vss | default | stop at 0.6925 | 1.3165 |
| pb1, pb2, pb3 | no capacitors but one of pb1 to pb3 to vss | default | 0.72 | 1.3327 |
| pb4 | no capacitors but pb4 to vss (18 fF) | default | stop at 0.6876 | 1.3104 |
| ext_t16, ext_t18 | extracted | largest step 16 or 18 ps | stop at 0.6785, 0.6845 | 1.2844, 1.2978 |
| sch_t16, sch_t18 | schematic | largest step 16 or 18 ps | 0.72 | 1.3327 |
| gmin12 | extracted | gmin=1e-12 | stop at 0.6867 | 1.3020 |
| itl4 | extracted | itl4=100 | stop at 0.6856 | 1.3000 |
| bypass0 | extracted | bypass=0 | stop at 0.6856 | 1.3000 |
| vntol5 | extracted | vntol=1e-5 | 0.72 | 1.3316 |
| reltol4 | extracted | reltol=1e-4 | 0.72 | 1.3316 |
| rel4_t16 | extracted | reltol=1e-4, largest step 16 ps | 0.72 | 1.3316 |
| rel4_vn7 | extracted | reltol=1e-4, vntol=1e-7 | 0.72 | 1.3316 |
| reltol5 | extracted | reltol=1e-5 | 0.72 | 1.3316 |
| gear5 | extracted | method=gear, reltol=1e-5 | 0.72 | 1.3316 |

Every stop named the same dbody node. The extracted devices carry their drawn junction entries (a
shared source strip gives ps of 3.58 um against 6.58 um in the schematic), the eight photocells
carry the schematic's area, perimeter and rs_int=0, and every node has the schematic's DC path.
Without its capacitors the extracted core gives the schematic's rail to six digits, so the devices
and their junction entries are not the cause. The one capacitor that brings the stop back is pb4's
18 fF to vss, the junction of stage 4's PMOS-gate isolator well with the substrate and its wiring.
It is a real capacitance, so the extracted netlist is right and layout/pex_diodes.py is unchanged.
The stop follows that netlist and not the time step, because the extracted core stops and the
schematic core runs at each of three largest steps.

### 3.2 Mechanism

Newton's iteration stops converging at one time point and never recovers. In a run of the base
deck with every node saved, the step stood at its 17 ps maximum up to 0.68558 us, then failed,
and after a few short steps the retries failed at every size down to 6e-17 s. With 100 iterations
allowed (itl4) the run stops at the same time point, so more iterations do not help.

The named node is an internal body node of the kit's BSIM4 models, which set rbodymod=1 and join
the body nodes to the bulk through 50 Ohm. The 183 such nodes of the control cells' NMOS, whose
bulk is on vss, all sat within 16 uV of vss from 0.67 us to the stop, and 109 of them followed
the slope of the rail with a correlation above 0.99. The largest, in the load switch's long
devices and the shunt, follow it with a time constant of 0.3 ps, which is 50 Ohm times a few
femtofarads of junction and gate-to-body capacitance. Newton's node test there allows only vntol
(1 uV), because reltol times a few microvolts adds nothing, while the rail that drives them passes
its own test within 1.3 mV. A shorter step raises the companion conductance 2C/dt of those
capacitances and with it the coupling, which fits a step that never recovers. ngspice names the
first node in its own order that fails the test, which is why the device named changed with the
netlist (doc/notes/loadsw.md, section 5).

The vntol5 run places the failing test at these nodes, and it is not adopted, because it loosens
the test. At reltol 1e-4 the case ran with 2.9 Newton iterations a time point and no rejected
point, against 5.4 at the default up to the stop. Both runs took the 17 ps maximum step almost
everywhere, so the truncation-error control is not what differs. At 1e-4 even a 0.1 uV node test
passes (rel4_vn7). The iterations themselves were not observed, because ngspice does not print
them, so why the looser acceptance reaches a point that Newton cannot leave was not separated.

### 3.3 Mend

The bench sets `.option reltol=1e-4`. reltol of 1e-5, the value of the steady-state benches, also
runs, at 98 s against 69 s for the scratch case, so the smaller tightening is used. The option is
kept in the bench rather than in the configuration, because every other bench runs at the default
and rail_step is the only bench that steps RF to 0 dBm with the on-chip smoothing alone. No other
bench was rerun, as none of them uses the deck. gmin at ngspice's default of 1e-12, bypass=0 and
itl4=100 stop as before, and method=gear stopped as well at the default reltol (doc/notes/loadsw.md,
section 5). A scratch run with rbodymod=0 in a copy of the kit's models was stopped after 7 minutes
without a result.

## 4 Failure: ff with the threshold-difference clamp

With the coarse clamp's new detector (clamp_detect.md) and the limiter's second cut, the ff run
stops again. `signoff sim signoff/sagharvest.toml rail_step --corner ff -j 1` on the merged cells
stopped with a time step too small in every case, between 0.82 and 0.87 us (pb4 named), after the
rail had peaked at 1.520, 1.506, 1.425 and 1.516 V in the four cases. A copy with reltol 1e-5 in the
bench stopped at 0.826 us (node lxp of the L-match). The same command gave 1.862 V at tt on the merged cells and 1.841 V at ss on the merged cells
with the detector's footer (met). The cause at ff was not run down.
