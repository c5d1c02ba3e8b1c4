# Limiter balance in rail_0dbm

## 1 Design

rail_0dbm reads the rail while the limiter's precise loop holds it. In the product the coarse
clamp holds the rail until ref_ok, and the OTA then charges the 10 pF lead capacitor with about
50 pA, some 5 mV/ms at the shunt gate, so the loop reaches its balance only after milliseconds. A
bench run of a few microseconds from an operating point with ref_ok high never gets there. The
bench therefore starts the shunt gate, both plates of the lead capacitor and the rail at the
balance, where the shunt sinks the rectifier's current less the load's at the rail where t_lim
meets vref.

The balance is found in the bench's first control block, before steady.inc runs.

1. An operating point with the RF off and a bench-only Norton source on the rail (ibalance and
   rbalance, 114 uA and 175 kOhm). These are the 0 dBm and 3 W/m2 fit of rect_norton at tt on the
   schematic core (doc/notes/chain_settle.md). The limiter's own loop holds the rail in this
   operating point and gives the rail, xlimiter.gate, xlimiter.lead and xlimiter.top.
2. A second operating point with the rail held at that value by a bench-only source (vcheck
   through rcheck), where the loop is open, solves the reference again.
3. The balance is accepted only if it passes every check in the table below. Otherwise the run
   ends with exit code 1 before any transient, and no figure is printed.
4. The Norton source is removed by alterparam and reset. The transient's .ic sets the rail and
   stage nodes from the balance rail (vest) and the three limiter nodes from their balance values.
5. A bench-only transconductance (bservo, 200 uS) drives the shunt gate from the rail's distance
   to the balance rail, with a time constant of 50 ns on the 10 pF. It corrects the lead charge for
   the difference between the Norton fit and the extracted core at the run's corner. It is off in
   every operating point and from 1.6 us, 0.2 us before the earliest release of the pulls.

The following table gives the checks on the balance.

| Figure | Accepted | Guards against |
|---|---|---|
| balance_err_mv, t_lim less vref | within 10 mV | a loop that does not regulate |
| lead_drop_mv, top to rail plus gate to lead | under 1 mV | a transient operating point |
| ref_shift_mv, vref against the held-rail solve | under 0.5 mV | a reference short of DC |
| ref_ok over the rail | above 0.9 | the coarse clamp still in charge |
| rail | 1 to 3 V | a false operating point |
| shunt gate | 0.1 V to the rail | a saturated OTA |

lim_err_mv is t_lim less vref averaged over the measured window. The row rail_0dbm_balance holds
it within 5 mV. servo_err_mv (rail less balance rail over the 10 cycles before the servo opens)
and gate_moved_mv (the gate's move from its balance value by then) are printed for the record.

## 2 Figures

The table gives the rows from `signoff sim signoff/sagharvest.toml rail_0dbm --corner C -j 1 --out
build/rN`, extracted core with the schematic limiter, each read from its corner's run.log.

| Figure | Limit | tt (r1) | ss (r2) | ff (r3) |
|---|---|---|---|---|
| vrail_max_v | at most 1.9 V | 1.653 | 1.627 | 1.623 |
| drift_pct | at most 1 % | 0.0013 | 0.00055 | 0.00080 |
| bias_residual_mv | at most 5 mV | 0.84 | 1.92 | 0.39 |
| lim_err_mv | -5 to 5 mV | 3.09 | -10.72 | 2.95 |
| balance_err_mv | | 3.10 | -5.66 | 2.96 |
| balance rail | | 1.649 V | 1.624 V | 1.619 V |
| gate_moved_mv | | not printed | -2.68 | -4.22 |

Runs r1 to r3 came before the held-rail check of section 3.3. With that check, r4 at ss ends
before its transient with ref_shift_mv of 17.3 mV and prints no figure, so every rail_0dbm row
fails at ss. The balance operating points at tt and ff under the check (scratch copies of the deck
that stop after the balance) give the same rail, gate and balance_err_mv as r1 and r3, with
ref_shift_mv under 0.1 uV. The tt run with the final deck is r5 (section 3.4).

At tt and ff the window's tap error equals the balance's own to 0.02 mV, so the rail sits where
the loop holds it. The remaining 3 mV is the loop's DC error, the OTA's offset and finite gain at
about 100 uA in the shunt. At ss the balance itself is -5.66 mV, and over 90 to 150 uA of Norton
current it moves from -5.85 to -5.05 mV, so the row would miss at ss by the limiter's own DC error
even from a correct start. That is a property of cells/limiter.spice.

## 3 Failures met

### 3.1 Plots of the balance

The first tt run stopped in its passes with "vpv[index] invalid". steady.inc makes its vectors in
the current plot, which was the balance's operating point, so its own operating point could not
see them. The balance block now ends with setplot const.

### 3.2 Norton operating point away from 114 uA

At ss, Norton currents of 20, 60 and 300 uA give no balance. At 60 and 300 uA the operating point
fails. At 20 uA ngspice falls back on a transient operating point, which leaves the lead network
1.5 mV from DC and the tap 111 mV below vref. lead_drop_mv was added for it. A DC sweep of the
Norton current from 0 A (2.5 min) also failed at ss.

### 3.3 False reference at ss

At ss the 114 uA operating point also comes from the transient fallback, with the lead network at
DC but vref at 482.6 mV. The transient's own operating point, and 200 us of reference, divider and
limiter on a held 1.6237 V rail, give 488.4 mV, so r2 held the rail about 17 mV under the balance,
and its lim_err_mv of -10.72 mV shows it. More gmin and source steps made it worse (vref 532.5 mV).
The held-rail solve of section 1 now refuses this balance. A balance at ss needs an operating point
that converges without the transient fallback, which has not been found.

### 3.4 Final deck at tt

r5 (`signoff sim signoff/sagharvest.toml rail_0dbm --corner tt -j 1 --out build/r5`), extracted
core with the schematic limiter, runs the final deck at tt. It gives vrail_max_v of 1.653 V,
drift_pct of 0.0013 %, bias_residual_mv of 0.82 mV, lim_err_mv of 3.09 mV, ref_shift_mv under
0.1 uV and gate_moved_mv of -2.81 mV, so every rail_0dbm row is met at tt.
