# Limiter hand-over at ref_ok

## 1 Design

Until ref_ok the coarse clamp drives the shunt gate. The weak hold and the strong hold keep the gate
low, the clamp's pull-up lifts it once the rail passes the detector's level, the lead capacitor's
rail plate is open, and the keeper holds that plate near the rail. At ref_ok the precise loop takes
over in three steps, set by two delayed copies of okb (the inverse of ref_ok). The table gives
them.

| Step | Signal | Time after ref_ok, tt | What changes |
|---|---|---|---|
| 1 | okb falls | 0 | the lead switch closes, the OTA's tail and floor are enabled |
| 2 | okh falls | shortly after | the weak and strong holds let go, the edge hold takes the gate |
| 3 | okbb rises, okd falls | about 0.3 us | the edge hold and the clamp let go, the loop drives the gate |

The edge hold is three more shunt units, diode connected, switched onto the gate from their source
side. While it holds, the shunt carries four times the current that reaches the gate through the
lead capacitor, so a rising rail is slowed about five times and a falling one is not held up.
When it lets go the gate sits where the shunt carries most of the source current, at the shunt's
edge of conduction for that current, instead of at 0 V. The rail is then held by the lead path
near the level it had at the hand-over.

Below the limit the same diodes bleed the gate through one I_unit, enabled by a comparison of the
OTA's tap-side twins with twice its vref-side twins (limiter_loop.md). A gate that the hand-over
left high on a rail held by a stiff source, as in the iq bench, thus relaxes to the edge of
conduction within some 100 us. One I_unit moves the gate by about 1 mV/us, slowly against vref's
settling after ref_ok, which moves the limit. When ref_ok falls, okh and okbb return at once and
the clamp and holds are in charge again.

The coarse clamp's detector (clamp_detect.md) is enabled by okd, the inverse of okbb, like the
clamp's pull-up, so the clamp stays enabled during the edge hold. Its output drives the pull-up
(xpsw, xpull) and the strong hold (xhstr2) through the ratioed trip stage, whose output is active
low. The figures of section 2 were taken with the first cut's diode-stack detector in place, and
section 5 gives the merged cell.

## 2 Figures

The table gives chain_settle from `signoff sim signoff/sagharvest.toml chain_settle --corner C`
on the schematic, each corner read from its own run log (runs z_cs_tt, z_cs_ss and z_cs_ff).

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| vrail_peak_v, -10 and 0 dBm copies, whole run | at most 1.9 V | 1.656 | 1.890 | 1.436 |
| peak at -10 dBm | | 1.505 | 1.638 | 1.321 |
| peak at 0 dBm | | 1.656 | 1.890 | 1.436 |
| vref_err_pct, 20 to 40 us | at most 2 % | 0.26 | 0.94 | 0.06 |
| step_peak_v, 30 to 40 us | at most 1.9 V | 1.595 | 1.678 | 1.471 |
| rail at 40 us, -10 dBm | | 1.504 | 1.638 | 1.320 |
| rail at 40 us, 0 dBm | | 1.636 | 1.817 | 1.435 |
| vsw at 1.1 V at -10 dBm | | 4.17 us | 4.84 us | 3.92 us |

Before this change the same bench gave 1.699, 1.879 and 1.669 V of rail peak, 0.60, 0.77 and
1.98 % of vref error and 1.694, 1.752 and 1.524 V of step peak at tt, ss and ff (chain_settle.md,
section 3), and the last CI run recorded 2.28 % at ss. The 1.890 V peak at ss comes from the
coarse clamp on the 0 dBm edge before ref_ok, as before (1.879 V).

The rail dips when the lead switch closes, because the plate charges from the rail. On the -10 dBm
copy the rail falls from 1.475 to 1.321 V at tt, from 1.581 to 1.419 V at ss and from 1.259 to
1.173 V at ff, and is back at or above its level at ref_ok within 2 us. The dip is largest on the
step copy, which starts on the -15 dBm fit and reaches ref_ok while still rising fast: 1.160 to
0.929 V at tt, 1.269 to 1.011 V at ss and 1.001 to 0.748 V at ff (read from the same runs' saved
waveforms). No copy needs a walk to reach its regulated level, so vref settles well inside the row.

The whole chain at ff, `signoff sim signoff/sagharvest.toml main --corner ff -j 1` on the schematic
limiter and the extracted core (run z_main_ff), closes the switch 4.415 us after RF on (t_on_us),
against 17.3 us before, with ref_ok at 1.04 us, pg at 4.25 us and a rail peak of 1.228 V. main was
not run at tt or ss.

## 3 Failures

Each attempt below ran chain_settle with `signoff sim` on the schematic, with the OTA of
limiter_loop.md in place.

### 3.1 Holds until the clamp lets go, gate at 0 V

The holds and the clamp let go about 0.5 us after the lead switch closed, so the charge of the
switch drained to ground. The gate was then left at 0 V, and on the -10 dBm copy at tt the rail rose
from 1.67 to 2.13 V before the lead path had lifted the gate into conduction (peak 2.132 V, step
peak 2.022 V). This is the case that the edge of conduction must serve.

### 3.2 Edge hold with its switches above the diode

The diode unit first had its two switches between the gate and its drain. With the gate near
0.6 V their gate drive was some 0.6 V, too little to pass the diode's current, and the gate stayed
where the switch's charge had left it (0.61 V on the -10 dBm copy at tt). The rails ended low and
flat (1.227 V at -10 dBm, 0.963 V on the step copy at tt). The switches now sit between the diode's
source and ground.

### 3.3 Hand-over latched on the clamp

A NOR latch, set by the clamp's trip once ref_ok was high, handed over only from a clamp that
drove the gate, so the plate took the gate's own voltage. Three faults were seen.

- Driven from the latch's own qb, the lead switch also closed on a spurious trip at low rails
  before ref_ok, and the rail stalled near 0.8 V for a microsecond at -10 dBm and tt.
- With that mended the rail waited for the clamp's level, which the present detector puts near
  1.9 V at ss: chain_rail_peak 1.934 V and chain_step_peak 2.031 V at ss (1.714 and 1.812 V at tt,
  1.423 and 1.514 V at ff). On the -15 dBm copy the clamp held the rail without a full trip and the
  gate stayed near 0 V until the step.
- A latch input skewed to set on a partial trip set on undefined trip levels at low rails, and the
  step copy then reached 2.194 V at ss before the step.

### 3.4 Strong hold during the plate's charge

Three 4/0.15 NMOS in series (on ref_ok, okh and trip) held the gate at 0 V while the switch charged
the plate. The gate stayed down, but the plate's charge came from the rail all the same, and the
rail fell from 1.476 to 1.195 V on the -10 dBm copy at tt, more than without the hold (1.380 V).
The gate then had to rise by a threshold, and the rail ended at 1.72 V.

### 3.5 Gate left high on a held rail

With one diode unit and no bleed, the iq bench, whose rail is held at 1.2 V by a source, gave
2266.5 nA at tt against 200 nA (iq, `signoff sim signoff/sagharvest.toml iq --corner tt`). ref_ok
came while the plate still lagged the rail by 0.84 V, the kick left the gate at 0.51 V after the
edge hold, and with the rail held the shunt went on carrying some 2 uA. A bleed through the edge
diode whenever the rail is below the limit, with no current limit, gave 193.8 nA, but in
chain_settle at tt the 0 dBm copy's rail then followed vref's early overshoot (0.62 to 0.65 V
between 0.5 and 1 us) up to 2.361 V. Three diode units and a bleed of one I_unit gave 187.8 nA and
a chain rail peak of 1.656 V at tt.

### 3.6 Operating point of chain_settle at ss

With the new limiter the operating point at zero current stopped at ss with "2.02789e+182, 2 out of
range for ^" from a resistor body model. Every node starts at 0 V in the bench, so the transient now
runs with uic, as lim_dc does.

## 4 Open points

clamp_step, `signoff sim signoff/sagharvest.toml clamp_step --corner tt,ss,ff -j 1` (run z_cl,
schematic), gives a rail peak of 1.778, 1.944 and 1.577 V at tt, ss and ff, so clamp_peak misses at
ss (1.867 V before), and a pre-ok shunt current of 0.035, 0.035 and 259.7 uA, so clamp_gating,
already missed at ff, is worse there (147 uA before). A scratch rerun of the ss deck with the 1 mA
copy's nodes saved shows the hand-over at 0.47 us with the clamp holding 1.865 V: the lead switch's
charge dips the rail to 1.825 V, the clamp lets go of the gate, and the rail overshoots to 1.943 V
at 0.61 us, during the edge hold, before it settles at 1.88 V, the clamp's level, which the loop
then keeps. The same lack of a fast over-limit path makes lim_dc_rail miss at ss (limiter_loop.md,
section 6). The cause of the higher pre-ok current at ff was not run down.


The dip at the hand-over is the lead capacitor's charge sharing with a plate that lags the rail,
because the keeper conducts little while the rail rises fast. A rail that rises slowly reaches
ref_ok with the plate at the rail and does not dip. With 1 uF of storage the edge hold leaves the
gate far below the source current's level, because the lead current is small, and by the analysis the rail
rises some 0.2 to 0.3 V above its level at the hand-over before the lead path holds it. No bench runs the chain with 1 uF.

An over-limit pull-up was tried on a copy of the tree and not kept: three of the vref-side twins
compared with 1.5 times three of the tap-side twins drive a 0.42/0.5 lvt NMOS follower from a
0.42/4 PMOS into the gate, as in the earlier cut. `signoff sim` on that copy gave a clamp_step peak
of 1.944 V at ss, unchanged, because the overshoot comes during the edge hold, and a lim_dc rail of
1.829 to 1.913 V over 30 samples at ss, 3 of them above 1.9 V (worst sample 5). lim_loop was not
run on it.


## 5 Merged cell

With the clamp's new detector (clamp_detect.md) enabled by okd, `signoff sim
signoff/sagharvest.toml clamp_step chain_settle --corner C` on the schematic (detector with its
first cell's footer) gave the figures below, each corner from its own run log.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| clamp_step vrail_peak_v | at most 1.9 V | 1.804 | 1.826 | 1.807 |
| clamp_step ishunt_pre_ok_ua | at most 1 uA | 0.033 | 0.035 | 0.037 |
| chain_settle vrail_peak_v | at most 1.9 V | 1.791 | 1.809 | 1.775 |
| chain_settle vref_err_pct | at most 2 % | 0.19 | 0.94 | 0.09 |
| chain_settle step_peak_v | at most 1.9 V | 1.591 | 1.676 | 1.503 |
| rail at 40 us, 0 dBm copy | | 1.356 | 1.421 | 1.333 |

The 0 dBm copy now ends below the limit, because the detector's edge path holds the gate up after
the first steep edge and the hand-over comes at a lower rail, which the lead path then keeps while
the bleed walks the gate down. `signoff sim signoff/sagharvest.toml lim_dc --corner ss --samples
30` gave a highest rail of 1.668 V (sample 1), against 1.977 V with the first detector, and `iq
--corner tt` gave 189.7 nA. main at ff (`-j 1`, extracted core, header detector) closes the switch
4.33 us after RF on, with ref_ok at 1.03 us, pg at 4.17 us and a rail peak of 1.238 V.
