# Run times

The CI run of commit c917523 on a clean clone (2026-12-25, `bash .ci/run`, empty HOME) took
46.7 minutes of wall time and 318 CPU minutes, over the 30-minute aim. Four lim_loop runs of the
same session (one per range crossing) shared the machine for its first 20 minutes. The run folders'
file times (deck written to log last written) give the long runs: rail_0dbm 22.9, 23.9 and 24.5
minutes at tt, ss and ff, rail_step 19.9, 19.3 and 16.7 minutes, main 7.9, 8.5 and 7.2 minutes
and lim_loop 8.5, 7.5 and 4.6 minutes, against 9.4, 7.1, 13.1 and 1.6 minutes for the longest run
of each in the table below. In the CI run of commit 9046208 (46.3 minutes, with other runs on the
machine) the same folders give rail_0dbm 20.7, 17.8 and 22.9 minutes, rail_step 19.1, 18.9 and
16.4 minutes and lim_loop 18.2, 16.0 and 17.4 minutes. So rail_0dbm and rail_step have been slower
since the reference's present start-up landed (commit fce0be2), for a cause not run down, and
lim_loop's operating-point fix (doc/notes/limiter_loop.md, section 8) made it faster.

rail_dropout came after those runs. In `signoff sim` at 16 points a carrier cycle, with up to five
runs on the machine (run z_b16), it took 13.7 minutes at tt, 9.5 minutes at ss and 8.7 minutes at
ff and 0 C, and the run at ff and 70 C had not finished after the 30-minute time-out, so that corner
is not in its row (doc/notes/rail_dropout.md). Its three runs add about half an hour of CPU time to
the CI run, and the tt run, which carries some 23 us of carrier because pg rises late there, is the
longest.

The whole CI run of commit ad3a03d on a clean clone (2026-12-24, `bash .ci/run` on this 8-core
machine, empty HOME) took 22.6 minutes of wall time, within the 30-minute aim, and about 156 CPU
minutes in its simulation runs, one ngspice thread a run. The unit tests (2.5 minutes) run beside
`signoff run signoff/sagharvest.toml -j 8`, whose spec check took 21.9 minutes, and
signoff/rect_core.toml took under a minute after it. The table gives each bench's runs in that run,
from the run folders' file times (deck written to log last written). Runs shared the machine with
up to seven others, so a lone run is faster. The run before it (2026-12-23, without the model bench
and rise_m10's mismatch samples) took 25.2 minutes, because its main run at ff took 13.9 minutes
against 13.1 minutes here and started later.

| Bench | Runs | Longest run | All runs |
|---|---|---|---|
| rail_0dbm | 3 | 9.4 min (tt) | 27.9 min |
| rail_m16 | 4 | 7.1 min (ss, 70 C) | 23.2 min |
| main | 3 | 13.1 min (ff) | 20.6 min |
| rail_step | 3 | 7.1 min (ss) | 20.2 min |
| pce_m5 | 4 | 4.2 min (ff, 0 C) | 16.4 min |
| pce_m15 | 4 | 4.0 min (ss, 70 C) | 14.3 min |
| model | 3 | 4.0 min (ss) | 10.8 min |
| rise_m10 | 14 | 24 s | 5.6 min |
| s11 | 1 | 3.4 min | 3.4 min |
| chain_settle | 3 | 66 s | 3.1 min |
| pce_m20 | 1 | 2.5 min | 2.5 min |
| lim_loop | 3 | 96 s | 2.4 min |
| clamp_step | 3 | 42 s | 2.0 min |
| pg_dc | 90 | 2 s | 1.4 min |
| ref_start | 93 | 1 s | 1.3 min |
| lim_dc | 30 | 1 s | 30 s |

Every other bench runs in under 10 s. signoff starts the runs in the order of the rows of the
locked limits file, not of the benches, so main's runs started 7 to 9 minutes into the sign-off,
and main at ff, which started last of them, ended last of all runs. Its switch closes 17.3 us after
RF on, so the bench runs about 17.8 us of carrier.

main resolves the carrier at 32 points a cycle, the conversion benches at 64. The change halved
main's time: the ff run took about 29 minutes at 64 points in an earlier CI run. At tt the coarser
step moved main's switch time by 0.3% (5.316 against 5.30 us, the CI figure before it) and rise_m10's crossing by 0.4%
against 64 points (`signoff sim` runs at tt). The 300 ms power-up that rail_0dbm runs to find the
limiter's balance adds about 30 s to each of its runs.
