# Control chain settling

## 1 Design

benches/chain_settle.sp holds ref_beta, divider, limiter, pgcomp and loadsw, wired as in
cells/sagharvest.spice, on a Norton source that stands for the rectifier core. The rail carries
10 pF and 1 MOhm, and vsw carries 1 MOhm and 1 pF. The source turns on 10 ns into a 40 us run from
0 V. There is no RF, so a run takes about 40 s. Three copies share one transient: one on the
-10 dBm fit, one on the 0 dBm fit, and one that starts on the -15 dBm fit and steps to the 0 dBm
fit at 30 us. The step copy's resistor is altered when the run passes 30 us, and a second current
source adds the difference in current over a 5 ns edge from the same moment.

## 2 Norton fits

Each fit takes the rail of the schematic core at two loads from
`signoff sim signoff/sagharvest.toml rect_norton --corner tt --at pdbm=P --at rload=R1,R2`
(with `--at irr=3` at 0 dBm) and solves for the open-circuit voltage and the output resistance.
The loads place the rail on both sides of the limit. The table gives the fits.

| Input | Light | Loads | Rails | Resistance | Open-circuit voltage | Norton current |
|---|---|---|---|---|---|---|
| -15 dBm | 1 W/m2 | 250k, 500k | 1.811, 2.528 V | 327 kOhm | 4.18 V | 12.8 uA |
| -10 dBm | 1 W/m2 | 75k, 120k | 1.664, 2.350 V | 264 kOhm | 7.51 V | 28.5 uA |
| -5 dBm | 1 W/m2 | 40k, 60k | 1.959, 2.730 V | 223 kOhm | 12.9 V | 57.8 uA |
| 0 dBm | 3 W/m2 | 15k, 22k | 1.573, 2.225 V | 175 kOhm | 19.9 V | 114 uA |

Near the limit the core is close to a current source at every input power. At 0 dBm and loads of
6k and 9k (rail 0.66 and 0.97 V) it also gives about 110 uA, so the core does not fall to some
10 kOhm at high power. Some of these runs did not settle their gate estimate (bias_residual_mv of
68 mV at -10 dBm and 75k, 59 mV at -5 dBm and 40k, 17 mV at -15 dBm and 250k), so the fits carry a
few percent of error. The fits were made at tt alone and serve every corner.

## 3 Results

The table gives the figures from `signoff sim signoff/sagharvest.toml chain_settle --corner C`
on the schematic, each from that corner's own run log.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| vrail_peak_v, -10 and 0 dBm copies, whole run | at most 1.9 | 1.699 | 1.879 | 1.669 |
| peak at -10 dBm | | 1.696 | 1.799 | 1.655 |
| peak at 0 dBm | | 1.699 | 1.879 | 1.669 |
| vref_err_pct, 20 to 40 us | at most 2 | 0.60 | 0.77 | 1.98 |
| step_peak_v, 30 to 40 us | at most 1.9 | 1.694 | 1.752 | 1.524 |
| step copy peak before the step | | 1.388 | 1.506 | 1.183 |
| vsw at 1.1 V at -10 dBm | | 1.93 us | 2.10 us | 2.16 us |

The 1.879 V peak at ss and 0 dBm comes from the coarse clamp before ref_ok, whose level at ss is
near 1.87 V (limiter_clamp.md). vref at ff still falls by about 1.6 % between 20 and 40 us, so the
vref row meets its limit there by 0.02 %. That drift is the reference's own settling.

## 4 Failure: rail past 1.9 V after the hand-over

With the limiter as it stood before this bench, the same runs gave the figures below.

| Figure | tt | ss |
|---|---|---|
| peak at -10 dBm | 1.917 | 1.771 |
| peak at 0 dBm | 1.878 | 1.878 |
| step copy peak before the step | 2.163 | 2.139 |
| step_peak_v | 1.818 | 1.938 |

After ref_ok the rail sits at the clamp's level, below the limit, and the anti-windup pulls the
shunt gate down so that the rail climbs. Its comparison node dmp carries a few nanoamperes into
the 36 fF gate of the 0.42/10 um pull-down, so it let go some 3 to 5 us after the rail had passed
its threshold, and the rail ran up to 0.2 V past the limit. At -15 dBm the source resistance is
highest and the overshoot was largest. The over-limit pull-up then took some 10 us to act.
vref's own overshoot (up to 0.56 V, a limit near 1.9 V) set the level that the rail climbed to.

The fix is in the limiter (limiter_clamp.md, fourth attempt). The anti-windup switch is now short
and its current is set by a 2.9 MOhm resistor, so dmp is light and the rail walks up at about
20 mV/us. The pull-up trips at 3 % instead of 5 % above the limit and its follower is short.

## 5 Open points

At ff the rail takes about 25 us to walk from the clamp's level (1.2 V at -10 dBm, 0.8 V at
-15 dBm) up to the limit. At -15 dBm and ff it stays near 0.8 to 1.0 V until the step, close to the
pg falling threshold. The final rail at 40 us still lies 2 to 5 % above the limit (1.79 V at tt
against 1.70 V) because only the OTA's 50 pA moves the gate inside the dead band between the
anti-windup and the pull-up. The Norton fits were not repeated at ss and ff.
