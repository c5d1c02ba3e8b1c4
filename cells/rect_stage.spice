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
* NMOS from vin, lvt for the lowest threshold
xmn1   a   gn1 vin vss   sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2   b   gn2 vin vss   sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS to vout, shortest lvt length, nwell on vout
xmp1   a   gp1 vout vout sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2   b   gp2 vout vout sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* --------------------------------------------------------------------------
* Gate drive from the opposite phase
* --------------------------------------------------------------------------
* NMOS gates 25 fF, 5 x their gate capacitance
xcgn1  b   gn1   sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcgn2  a   gn2   sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

* PMOS gates 60 fF, 5 x their gate capacitance
xcgp1  b   gp1   sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcgp2  a   gp2   sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5

* --------------------------------------------------------------------------
* Gate bias through isolators
* --------------------------------------------------------------------------
xin1   gn1 nb vss   isolator
xin2   gn2 nb vss   isolator
xip1   gp1 pb vss   isolator
xip2   gp2 pb vss   isolator

* --------------------------------------------------------------------------
* Estimated wire loads
* --------------------------------------------------------------------------
cbottom_p  rfp  vss  8f
cbottom_n  rfn  vss  8f
cwire_a    a    vss  4f
cwire_b    b    vss  4f
cwire_gn1  gn1  vss  1f
cwire_gn2  gn2  vss  1f
cwire_gp1  gp1  vss  1f
cwire_gp2  gp2  vss  1f
.ends rect_stage
