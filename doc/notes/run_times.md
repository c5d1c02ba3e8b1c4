# Run times

The whole CI run of 2026-12-23 on a clean clone (`bash .ci/run` on this 8-core machine) took 38.6
minutes of wall time and 176 CPU minutes, one ngspice thread a run: 2.6 minutes of unit tests, 35
minutes for `signoff run signoff/sagharvest.toml -j 8` and under a minute for
signoff/rect_core.toml. That is over the 30-minute aim. The table gives each bench's runs in that
run, from the run folders' file times. Runs shared the machine with up to seven others, so a lone
run is faster.

| Bench | Runs | Longest run | All runs |
|---|---|---|---|
| main | 3 | about 29 min (ff) | about 37 min |
| rail_0dbm | 3 | 10.8 min | 32 min |
| rail_m16 | 4 | 7.6 min | 26 min |
| rail_step | 3 | 7.5 min | 22 min |
| pce_m5 | 4 | 4.9 min | 18 min |
| pce_m15 | 4 | 4.4 min | 16 min |
| s11 | 1 | 3.7 min | 3.7 min |
| chain_settle | 3 | 70 s | 3.4 min |
| pce_m20 | 1 | 2.8 min | 2.8 min |
| lim_loop | 3 | 98 s | 2.5 min |
| rise_m10 | 4 | 34 s | 2.0 min |
| clamp_step | 3 | 36 s | 1.8 min |
| ref_start | 93 | 2 s | 1.6 min |
| pg_dc | 90 | 2 s | 1.5 min |
| lim_dc | 30 | 2 s | 46 s |

Every other bench runs in under 10 s. main at ff is the longest run: its switch closes 17.4 us after
RF on, because the rail waits near the pg threshold while the limiter's precise loop takes over,
so the bench runs most of its 22 us cap. The steady-state benches run one transient of 2.2 to 5 us
with their passes (doc/notes/steady_state.md).
