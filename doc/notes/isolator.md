# Gate bias isolator

The isolator is a pair of diode-connected pfet_01v8_lvt devices between a rectifier gate and
its photocell bias node. Both devices sit in one nwell that is tied to the bias node, so the
pair sees no body effect at any bias level. The device whose source is on the swinging gate
node (w=0.42 l=3) is 3.6 times weaker in W/L than the one whose source is on the bias node
(w=1 l=2), because a source-driven device conducts harder for the same swing. The body port
is the substrate under the nwell and is tied to vss.

## Bulk on vss

The first cut used long nfet_01v8 devices with their bulk on vss. Its zero-offset resistance
went from 1.6 GOhm at a bias of -0.3 V to above 1e14 Ohm at 1.2 V and up (tt, 27 C), because the
source-to-bulk voltage raises the threshold across the 0 to 2.1 V range of bias levels. Above
about 1 V the isolator then carries less than the femtoamperes of junction leakage at the gate,
and the gate current had no zero within 150 mV of the bias node. Any bulk fixed at vss or at
the rail has the same spread, which is why the bulk follows the bias node.

## Separate wells

Tying each device's nwell to its own source makes the pair's current exactly odd in the offset,
and it gave offsets below 1 mV at bias levels of 0 V and up. It put an nwell on the gate node,
however, and that well's junction to the substrate conducts when the gate swings below about
-0.3 V. At a bias of -0.3 V and the -5 dBm swing the offset reached 64 mV at tt and 143 mV at ss
and 70 C. The shared well keeps the gate node on p+ inside the bias node's well, and the width
ratio cancels the rectified current to within 13 mV at every corner.

## Junction gmin

ngspice puts 1 pS across every junction by default. At a 2 V bias this draws 2 pA, more than
the specification's leakage limit and a seventh of the photocurrent at 1 W/m², and through the
300 GOhm of a weaker trial pair at ss and 0 C it moved the gate by up to 113 mV. The isolator testbench sets
gmin to 1e-15 S, below the kit's own junction leakage. Other testbenches whose nodes are held
by picoamperes need the same setting to agree with it.

## Results

The figures below come from the isolator testbench, schematic, with signoff sim.

| Corner | offset at -15 dBm | offset at -5 dBm | zero-offset resistance | time constant | time constant at -5 dBm |
|---|---|---|---|---|---|
| tt, 27 C | 4.3 mV | -10.0 mV | 7.6 GOhm | 260 us | 417 ns |
| ss, 0 C | 7.4 mV | -12.4 mV | 25 GOhm | 1.0 ms | 8.7 us |
| ff, 70 C | 3.4 mV | 7.9 mV | 70 MOhm | 2.1 us | 51 ns |
| ss, 70 C | 11.7 mV | -1.8 mV | 4.7 GOhm | 183 us | 626 ns |
| ff, 0 C | -0.4 mV | -12.9 mV | 4.5 GOhm | 137 us | 189 ns |

The time constant is that of the gate node (about 31 to 41 fF with a 25 fF Cg) through the
isolator at zero offset without a swing. Under the -5 dBm swing the cycle-averaged slope is
steeper, and at ff and 70 C the gate settles in 51 ns. The leakage drawn from the bias node at
27 C is below 0.1 pA from -0.2 V up. At -0.3 V the nwell's junction to the substrate is forward
biased and draws 3 pA, a level that the stage-1 PMOS-gate bias node reaches only near 0 C,
where the same figure is 0.07 pA.
