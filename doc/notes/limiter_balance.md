# Limiter balance in rail_0dbm

## 1 Design

rail_0dbm reads the rail while the limiter's precise loop holds it. In the product the coarse
clamp holds the rail until ref_ok, and the OTA then charges the 10 pF lead capacitor with a
current of nanoamperes that follows the shunt current (limiter_loop.md), so the loop reaches its
balance only after milliseconds. A bench run of a few microseconds from an operating point with ref_ok high never gets there. The
bench therefore starts the shunt gate, both plates of the lead capacitor and the rail at the
balance, where the shunt sinks the rectifier's current less the load's at the rail where t_lim
meets vref.

The balance is found in the bench's first control block, before steady.inc runs.

1. A transient of 300 ms from 0 V on every node, with the RF off (the carrier's start moved to
   1 s) and a bench-only Norton source on the rail (ibalance and rbalance, 114 uA and 175 kOhm).
   These are the 0 dBm and 3 W/m2 fit of rect_norton at tt on the schematic core
   (doc/notes/chain_settle.md). The limiter powers up through its coarse clamp and hands over to
   its own loop, and the end of the run gives the rail, xlimiter.gate, xlimiter.xdrive.lead
   and xlimiter.xdrive.top.
2. The balance is accepted only if it passes every check in the table below. Otherwise the run
   ends with exit code 1 before the conversion transient, and no figure is printed.
3. The Norton source is removed and the carrier's start restored by alterparam and reset. The
   transient's .ic sets the rail and stage nodes from the balance rail (vest) and the three limiter
   nodes from their balance values.
4. A bench-only transconductance (bservo, 200 uS) drives the shunt gate from the rail's distance
   to the balance rail, with a time constant of 50 ns on the 10 pF. It corrects the lead charge for
   the difference between the Norton fit and the extracted core at the run's corner. It is off
   before the transient and from 1.6 us, 0.2 us before the earliest release of the pulls.

The following table gives the checks on the balance.

| Figure | Accepted | Guards against |
|---|---|---|
| balance_err_mv, t_lim less vref | within 10 mV | a loop that does not regulate |
| lead_drop_mv, top to rail plus gate to lead | under 1 mV | a lead network short of its final state |
| settle_mv, rail move from 200 to 300 ms | under 1 mV | a loop still settling |
| ref_ok over the rail | above 0.9 | the coarse clamp still in charge |
| rail | 1 to 3 V | a false state |
| shunt gate | 0.1 V to the rail | a saturated OTA |

lim_err_mv is t_lim less vref averaged over the measured window. The row rail_0dbm_balance holds
it within 5 mV. servo_err_mv (rail less balance rail over the 10 cycles before the servo opens)
and gate_moved_mv (the gate's move from its balance value by then) are printed for the record.

## 2 Figures

The table gives the rows from `signoff sim signoff/sagharvest.toml rail_0dbm --corner tt,ss,ff -j 3
--out build/r0dbm`, extracted core with the schematic limiter, each read from its corner's run.log.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| vrail_max_v | at most 1.9 V | 1.653 | 1.679 | 1.623 |
| drift_pct | at most 1 % | 0.0013 | 0.00090 | 0.00080 |
| bias_residual_mv | at most 5 mV | 0.89 | 1.82 | 0.39 |
| lim_err_mv | -5 to 5 mV | 3.10 | 3.24 | 2.95 |
| balance_err_mv | | 3.10 | 3.25 | 2.96 |
| balance rail | | 1.649 V | 1.676 V | 1.619 V |
| settle_mv | | 0.21 | 0.05 | 0.02 |
| gate_moved_mv | | -2.81 | -2.66 | -4.22 |

The window's tap error equals the balance's own to 0.01 mV, so the rail sits where the loop holds
it. The remaining 3 mV is the loop's DC error, the OTA's offset and finite gain at about 100 uA in
the shunt.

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

At ss the 114 uA operating point also came from the transient fallback, with the lead network at
DC but vref at 482.6 mV. The transient's own operating point, and 200 us of reference, divider and
limiter on a held 1.6237 V rail, give 488.4 mV, so the first deck held the rail about 17 mV under the
balance at ss and its lim_err_mv of -10.72 mV showed it. More gmin and source steps made it worse
(vref 532.5 mV). A held-rail solve of the reference then refused the balance, and ss gave no
figure. ngspice's transient operating point with a longer run (optran of 2 ms and of 20 ms) stopped
with a time step too small.

### 3.4 Balance from a power-up

The balance now comes from a 300 ms power-up on the Norton source, which needs no operating point.
At tt and ff it gives the same rail, gate and balance_err_mv as the operating points of the first
deck (1.649 and 1.619 V, 3.10 and 2.96 mV). At ss it gives 1.676 V and 3.25 mV, against 1.624 V
and -5.66 mV from the fallback, so the -5.66 mV that the first deck read as the limiter's own error
at ss was the fallback's. A run of 300 us instead ended with the tap 23 mV above vref, because the
lead capacitor's charge followed the OTA's 50 pA of that time over milliseconds.
