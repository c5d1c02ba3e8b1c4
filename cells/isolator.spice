* ==========================================================================
* isolator.spice  anti-parallel bias isolator for one rectifier gate
* ==========================================================================

* --------------------------------------------------------------------------
* Pair in one nwell tied to bias
* --------------------------------------------------------------------------
* Both bulks sit on bias, so the pair has no body effect over a 0 to 2.1 V bias range,
* and the gate node touches only p+ in that nwell, never a junction to the substrate.
* xup has its source on the swinging gate node and conducts harder than xdown for the
* same swing. It is made 3.6 times weaker in W/L, and the rectified currents then cancel
* from -15 to -5 dBm. The body port is the substrate under the nwell and goes to vss.
* The well's junction to the substrate is simulated from the extracted core only.
.subckt isolator gate bias body

* conducts with the gate below bias, 7.6 GOhm pair at tt and 70 MOhm at ff, 70 C
xdown  gate gate bias bias  sky130_fd_pr__pfet_01v8_lvt w=1    l=2 ad=0.29   as=0.29   pd=2.58 ps=2.58

* conducts with the gate above bias, source-driven, W/L 0.14 against 0.5
xup    bias bias gate bias  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends isolator
