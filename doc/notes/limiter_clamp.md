# Limiter coarse clamp

## Design

The coarse clamp works only while ref_ok is low, when the precise loop has no tail current. A
PMOS diode and an NMOS diode in series with a 10 MOhm res_xhigh_po sink form the level detector,
and a 20 fF capacitor across the diodes lets a fast rail edge lift the detector node early. The
detector node drives a trip stage whose output turns on a stacked PMOS pull-up on the shunt gate.
A weak NMOS holds the gate low against it below the threshold. Once ref_ok is high the detector
has no supply, so the clamp adds only leakage to the quiescent current.

The clamp cannot stay powered after ref_ok. Any detector that reaches microamperes within a few
nanoseconds at 1.8 V draws hundreds of nanoamperes at 1.6 V, against the specification's 5 nA for
shunt and clamp leakage.

## Failure: threshold spread

A slow ramp with ref_ok held low puts the rail at which the shunt reaches 100 uA at 1.65 V at tt,
1.87 V at ss and 1.33 V at ff. The threshold is the sum of two diode voltages and one trip
voltage, and all three fall at the fast corner and rise at the slow one, because the corners pair
fast process with 70 C and slow process with 0 C. At ff the clamp therefore conducts well below
1.5 V, and a 0 to 1.5 V ramp with ref_ok low drives 148 uA into the shunt at that corner. The threshold was
placed low at tt to keep the slow corner under 1.9 V. A threshold with a smaller spread needs a
detector whose terms cancel between the corners, for example a difference of two threshold
voltages, or a correction with the opposite temperature slope. That work has not been done.

## Failure: hand-over at ref_ok

clamp_step steps the rectifier current to 0.1, 0.3 and 1 mA into 5 pF, and the 1 mA step slews
the rail at about 200 V/us. The 0.3 mA and 1 mA steps end with the rail near 0.9 V at tt and ss
instead of at the limit, and at ff the rail runs to 6.7 V. The peak is 1.87 V at tt and 1.95 V
at ss.

The cause is the lead capacitor's switch. While ref_ok is low, the keeper is meant to hold the
capacitor's rail plate at the rail, but it supplies about a microampere, and the clamp moves the
shunt gate by 0.8 V within about 10 ns. The 10 pF capacitor carries the rail plate along with the
gate, so when the switch closes the plate sits near 0.8 V instead of the rail. Closing the switch
lifts the gate by the same 0.8 V, the shunt turns fully on and the rail collapses. From then on
the gate follows the rail through the capacitor with an offset of about 0.55 V, so the shunt acts
as a diode and holds the rail where it carries the rectifier current, near 0.9 V. At that rail
the OTA's PMOS pair and its anti-windup have no headroom, and nothing discharges the gate. At ff
the state breaks after a few microseconds, when the anti-windup pulls the gate down. The clamp is
off by then, the gate must climb by a threshold voltage through the lead capacitor before the
shunt conducts, and the rail runs away.

With the present ref_beta the switch closes early. At tt, vref rises to the rail (1.6 V) at
0.15 us and ref_ok pulses to 0.5 V at 0.16 us, which flips the limiter's ref_ok inverter. On the
collapsed 0.87 V rail ref_ok then climbs slowly and reaches the rail only after about 6 us.

A fix needs the capacitor charged to the rail-to-gate voltage of regulation before the switch
closes, or a gate discharge that works at low rails once ref_ok is high. Neither has been made.
