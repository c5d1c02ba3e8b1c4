# Kit tables

`make tables` runs scripts/kit_tables.py, which sweeps unit-width nfet_01v8_lvt, pfet_01v8_lvt,
nfet_01v8 and pfet_01v8 devices at lengths of 0.15, 0.35, 0.5, 1 and 4 um (pfet_01v8_lvt from
0.35 um) in ngspice at tt and 27 C, ss and 0 C, and ff and 70 C. The three corners run as three
single-threaded ngspice processes and take about 5 s together. The output folder holds
gmid_CORNER.csv (VGS sweep at |VDS| of 0.1 and 0.6 V with ID/W, gm/ID, gds, cgg/W and fT =
gm/(2 pi cgg)), ron_CORNER.csv (Ron*W at |VDS| of 10 mV) and summary.txt (threshold at a drain
current of 100 nA x W/L at both drain voltages, and the weak-inversion slope n from the peak of
gm/ID at 0.6 V).

The script exits non-zero when ngspice fails, when its log reports an error or a size with no
model, or when a table misses a column or a number. Its parser is tested by
tests/test_kit_tables.py against tests/cases/kit_tables_weak_inversion.txt, which holds an
exponential drain current with n = 1.5 at 27 C (gm/ID of 25.77 /V) for an NMOS and, with the
opposite current sign, a PMOS.

pfet_01v8_lvt at ff and 70 C shows n of 2.2 at 0.35 um, because its off-state leakage sets the
floor of the sweep, so gm/ID there should be read from moderate inversion.
