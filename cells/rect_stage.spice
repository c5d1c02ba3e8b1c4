* ==========================================================================
* rect_stage.spice  cross-coupled differential-drive rectifier stage
* ==========================================================================

.subckt rect_stage rfp rfn vin vout nb pb vss

* --------------------------------------------------------------------------
* Coupling capacitors
* --------------------------------------------------------------------------
* 0.5 pF each, over 10 x the internal node capacitance
* bottom plate on the RF side, where the L-match absorbs its parasitic
xcca   a   rfp   sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xccb   b   rfn   sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* --------------------------------------------------------------------------
* Rectifying devices
* --------------------------------------------------------------------------
* NMOS from vin, lvt at 0.35 um: the kit tables give Vth 0.51 V there against
* 0.60 V at 0.15 um (reverse short-channel effect), 0.56 V against 0.67 V at ss
* Bulk on vin, in a deep-nwell pocket above stage 1, so that the upper stages
* see no source-to-bulk bias to undo the photocell's few hundred millivolts.
xmn1   a   gn1 vin vin   sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn2   b   gn2 vin vin   sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58

* PMOS to vout, shortest lvt length, where the tables give the lowest Vth (0.32 V)
xmp1   a   gp1 vout vout sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2   b   gp2 vout vout sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* --------------------------------------------------------------------------
* Gate drive from the opposite phase
* --------------------------------------------------------------------------
* Top plate on the gate, so that the bottom plate's load falls on a or b
* NMOS gates 50 fF, 5 x their gate capacitance
xcgn1  gn1 b     sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcgn2  gn2 a     sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* PMOS gates 60 fF, 5 x their gate capacitance
xcgp1  gp1 b     sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcgp2  gp2 a     sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5

* --------------------------------------------------------------------------
* Gate bias through isolators
* --------------------------------------------------------------------------
xin1   gn1 nb vss   isolator
xin2   gn2 nb vss   isolator
xip1   gp1 pb vss   isolator
xip2   gp2 pb vss   isolator

.ends rect_stage
