# Run times

The whole sign-off run, `signoff run signoff/sagharvest.toml -j 6` on this 8-core machine, took
22 minutes of wall time and 111 CPU minutes, one ngspice thread a run. The table gives the wall
time of each bench's runs in that run, from the run folders' file times. The runs at one corner
shared the machine with up to five others, so a lone run is faster.

| Bench | Runs | Longest run | All runs |
|---|---|---|---|
| rail_0dbm | 3 | 9.5 min | 27 min |
| rail_step | 3 | 7.6 min | 23 min |
| main | 3 | 4.3 min | 10 min |
| rail_m16 | 4 | 3.5 min | 13 min |
| pce_m5 | 4 | 3.4 min | 13 min |
| pce_m15 | 4 | 3.3 min | 13 min |
| s11 | 1 | 2.9 min | 2.9 min |
| pce_m20 | 1 | 2.9 min | 2.9 min |
| lim_loop | 3 | 1.4 min | 2.4 min |
| clamp_step | 3 | 50 s | 2.2 min |
| rise_m10 | 4 | 36 s | 2.3 min |
| pg_dc | 90 | 2 s | 1.8 min |

Every other bench runs in under 10 s. main stops at its event, which came 2.1 to 2.8 us after RF
on, so it is far inside its 15-minute budget. rail_0dbm and rail_step carry the control blocks,
whose hundred MOS devices cost about five times the rectifier core's time a carrier cycle, and are
over the 2-minute budget of the conversion benches.
