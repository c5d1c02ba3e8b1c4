# Run times

The whole CI run of 2026-12-23 on a clean clone (`bash .ci/run` on this 8-core machine, empty HOME)
took 25.2 minutes of wall time, within the 30-minute aim, and about 160 CPU minutes in its ngspice
runs, one thread a run. The unit tests (2.7 minutes) run beside `signoff run signoff/sagharvest.toml
-j 8`, which took 24.5 minutes, and signoff/rect_core.toml took under a minute after it. The table
gives each bench's runs in that run, from the run folders' file times (deck written to log last
written). Runs shared the machine with up to seven others, so a lone run is faster.

| Bench | Runs | Longest run | All runs |
|---|---|---|---|
| rail_0dbm | 3 | 11.2 min (tt) | 32.8 min |
| rail_m16 | 4 | 8.3 min | 26.6 min |
| main | 3 | 13.9 min (ff) | 22.5 min |
| rail_step | 3 | 7.5 min | 21.1 min |
| pce_m5 | 4 | 5.0 min | 19.0 min |
| pce_m15 | 4 | 5.1 min | 16.9 min |
| s11 | 1 | 3.6 min | 3.6 min |
| chain_settle | 3 | 67 s | 3.1 min |
| pce_m20 | 1 | 2.7 min | 2.7 min |
| lim_loop | 3 | 98 s | 2.6 min |
| clamp_step | 3 | 49 s | 2.3 min |
| rise_m10 | 4 | 35 s | 2.0 min |
| pg_dc | 90 | 2 s | 1.9 min |
| ref_start | 93 | 1 s | 1.4 min |
| lim_dc | 30 | 2 s | 36 s |

Every other bench runs in under 10 s. signoff starts the runs in the order of the rows of the
locked limits file, not of the benches, so main's runs started 9 to 11 minutes into the sign-off,
and main at ff, which started last of them, ended last of all runs. Its switch closes 17.3 us after
RF on, so the bench runs about 17.8 us of carrier.

main resolves the carrier at 32 points a cycle, the conversion benches at 64. The change halved
main's time: the ff run took about 29 minutes at 64 points in the CI run before it. At tt the coarser
step moved main's switch time by 0.3% (5.316 against 5.30 us, the CI figure before it) and rise_m10's crossing by 0.4%
against 64 points (`signoff sim` runs at tt). The 300 ms power-up that rail_0dbm runs to find the
limiter's balance adds about 30 s to each of its runs.
