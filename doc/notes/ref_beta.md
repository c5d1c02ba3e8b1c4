# ref_beta start-up and ref_ok

## Design

The reference is a weak-inversion beta multiplier (NMOS ratio 8, pfet_01v8_lvt mirrors of 64 um²)
with a 6.8 MOhm res_high_po degeneration resistor that sets the unit current of 10 nA. vref is the
Thevenin sum of two parts: a share of the gate voltage of a separate nfet_01v8 diode (CTAT) through
7.7 MOhm and 25.5 MOhm of res_high_po, and twice the unit current (PTAT) injected into the same
network. Every resistor is the same type, so the ratios cancel the sheet resistance and its
temperature coefficient. The settled vref is 0.474 V at tt, 0.465 V at ss and 0.485 V at ff (ref_start, each corner at its own rail and temperature, schematic), and 0.477, 0.482 and 0.471 V in pg_dc at a 1.3 V rail. The reference draws 61.6 nA at 1.2 V and tt, which is 1.6 nA
over its share of the budget.

## Extra operating point

The first cut took the CTAT share from the core's own diode node. At low current the summing
network then stole the diode's current, and the loop found a third stable state near 2.5 nA with
the injector half on at 0 and 27 C. The CTAT voltage now comes from its own diode, and the core
has only the zero state and the nominal one.

## Start-up time

The first cut took 47.6 us at tt, 68.7 us at ss and 37.5 us at ff to settle (ref_start, schematic).
The gate node gp carried about 4 pF of 64 um² mirror gates and settles with C/gm at the nominal
current, near 14 us, and the strong injector pulled gp far below its final value, so vref was driven
to the rail and decayed with the vref network's own time constant. That time constant is larger than
the Thevenin resistance of the divider suggests, because the CTAT diode at 5 nA adds about 6.7 MOhm in
series with the upper leg, so vref sees about 9 MOhm and 1 pF.

The second attempt makes three changes. The mirror units are 16 um² (PMOS) and 5 um² (NMOS), so gp
settles in a few microseconds. Every resistor is a chain of 850 um units, which spreads the body
capacitance along each chain instead of putting half of each device on vref. The injector is a long
low-threshold device (0.42/8 um), the kick capacitor is 128 fF and four core copies pull kick down,
so the injection ends before gp is pulled far below its final value while the 0.8 V rail still starts
the core quickly. The figures below are from ref_start, schematic.

| Corner | t_start (us) | final vref (V) | t_ref_ok (us) |
|---|---|---|---|
| tt | 22.6 | 0.488 | 1.08 |
| ss | 7.3 | 0.468 | 5.90 |
| ff | 17.8 | 0.512 | 0.71 |

The row is met at ss and ff and still missed at tt by 2.6 us. At tt and ff the injector still
overdrives the mirror for about a microsecond, vref overshoots to about 0.8 V and the last percent
settles on the vref node's time constant of about 6 us. A pre-charge of vref that stops just below its
final value, or a vref node of lower impedance, is still needed to meet it with margin. ref_slow
(vref_err_pct at most 0.005%) and ref_dip recover at every corner, with t_recover of 18.9, 68.8 and
16.2 us at tt, ss and ff. iq gives 145 nA at tt.

The shorter mirror devices move vref with the rail and temperature more than before, so ff settles at
0.512 V against 0.485 V in the first cut, and the smaller units raise the vref sigma. A 5-sample pg_dc
run gives a vref sigma of 16.8 mV at tt (about 10 mV before), with vth_rise from 0.908 to 1.002 V and
hyst_mv from 103 to 118 mV at tt, 0.903 to 1.015 V and 113 to 124 mV at ss, and 0.914 to 1.015 V and 87
to 117 mV at ff. The 30-sample run was not made, and its 3-sigma spread may reach the 1.07 V limit at
ff, so matching stays open.

## ref_ok at low rails

ref_ok is the NOR of the detector node and the kick node. In the first cut the low-threshold PMOS
pull-ups outleaked the NMOS pull-downs below a rail of about 0.6 V, because kick sits near 0.8 of the
rail and the detector node near 0.35 of it, so ref_ok followed the rail. The pull-ups are now narrow
standard-threshold PMOS and the kick pull-down is a 2/0.5 um low-threshold NMOS. On a 200 us ramp at
tt (scratch run, schematic) ref_ok stays below 25 mV up to a rail of 0.6 V and rises near 0.7 V, when
vref is within 6% of its final value. pg still follows the rail weakly below about 0.35 V, through the
leakage of the comparator's output inverter. A low-threshold NMOS there fixes it, but in one ss sample
of pg_dc it led ngspice to a false solution with the rail below 0 V, so pgcomp is unchanged.
