# Rectifier NMOS bulk

## 1 Choice

The rectifier NMOS of stages 2 to 4 sit in deep-nwell pockets with their bulk on the stage input
(vin), and stage 1's on vss, which is its input. With the bulk on vss the stage-4 devices see up to
1.5 V of source-to-bulk bias, whose body effect undoes the 60 to 360 mV that the photocell adds to
the gate. The layout draws the pockets (doc/notes/layout.md).

## 2 Figures

All figures are pce_m15 and pce_m5 PCE in percent on the schematic core, each from that corner's
own run log. The first two columns come from `signoff sim` runs of the earlier steady-state
procedure (a free 2 us settle from a gate estimate that had not converged), made for the review of
the first landing. The last column is the converged procedure of benches/steady.inc (`signoff sim
signoff/sagharvest.toml pce_m15 --corner tt` and `--corner ss`, `pce_m5 --corner ff`), whose bias
residual is under 2 mV in every run.

| Run | Bulk on vss, earlier procedure | Bulk on vin, earlier procedure | Bulk on vin, converged |
|---|---|---|---|
| pce_m15, tt | 35.6 | 39.6 | 39.1 |
| pce_m15, tt 70 C | 24.5 | 28.2 | 28.1 |
| pce_m15, ss 0 C | 36.9 | 41.6 | 41.1 |
| pce_m15, ss 70 C | 22.0 | 24.9 | 24.7 |
| pce_m5, ff 70 C | not run | not run | 31.9 |
| pce_m5, ff 0 C | not run | not run | 35.7 |

The vin variant gains 3 to 5 points at every conversion corner that was run, and pce_m5 at ff and
0 C, where reverse leakage would show first, keeps 25 points over its 10% row.

With the bulk on vss the converged procedure did not reach a steady state at tt: after 30 passes the
largest gate shift was still 148 mV (stage 3), and with full steps the shifts of stages 3 and 4
alternated in sign from pass to pass (scratch copy of the tree with the two bulk terminals changed,
`signoff sim ... pce_m15 --corner tt`). rail_m16 was not run with the bulk on vss, because its
steady state rests on the same procedure.

rise_m10 needs no steady state, so both variants were run on the schematic core with `signoff sim
signoff/sagharvest.toml rise_m10 --schematic` (the vss variant in a scratch copy of the tree with
the two bulk terminals changed). The next table gives t_rise_us (limit 1 us), each from its own run
log. At ff and at ss and 70 C neither schematic variant crossed 1.1 V within the run. The L-match
is tuned to the extracted core, whose RF pins carry 122 fF that the schematic lacks, and in the
last CI run the extracted vin core crossed within 0.674 us at every corner and at 0.76 us at ss
and 70 C.

| Corner | Bulk on vss | Bulk on vin |
|---|---|---|
| tt | 0.876 | 0.817 |
| ss | 0.798 | 0.781 |
| ff | no crossing | no crossing |
| ss, 70 C | no crossing | no crossing |
