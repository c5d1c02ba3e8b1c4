* ==========================================================================
* pgcomp.spice  hysteretic power-good comparator
* ==========================================================================

.subckt pgcomp vdd vss vref t_on t_off nbias ref_ok pg

* --------------------------------------------------------------------------
* Tap select
* --------------------------------------------------------------------------

* t_on while pg is low, t_off while pg is high, so the hysteresis is the
* divider's ratio. Low-threshold devices pass 0.5 V at a 0.8 V rail.
xmn_on      sel    pgb    t_on   vss    sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp_on      sel    pg     t_on   vdd    sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn_off     sel    pg     t_off  vss    sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp_off     sel    pgb    t_off  vdd    sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* --------------------------------------------------------------------------
* Input stage, NMOS pair on two unit tails
* --------------------------------------------------------------------------

* low-threshold pair keeps the tail in saturation at 0.475 V input
xmn_plus    mirror sel    tail   vss    sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_minus   stage1 vref   tail   vss    sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* mirror load
xmp_mirror  mirror mirror vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_load    stage1 mirror vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail, 20 nA from two unit devices
xmn_tail1   tail   nbias  vss    vss    sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_tail2   tail   nbias  vss    vss    sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* --------------------------------------------------------------------------
* Gain stage, PMOS common source on one unit sink
* --------------------------------------------------------------------------

xmp_gain    stage2 stage1 vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_sink    stage2 nbias  vss    vss    sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* --------------------------------------------------------------------------
* Output gating, pg = NOT stage2 AND ref_ok
* --------------------------------------------------------------------------

* stage2 is inverted by a Schmitt trigger. stage2 slews on 10 nA while
* pg toggles in nanoseconds, so a plain inverter let the tap swap and the
* switch's rail step flip it back and pg bounced.
xmp_inv1    inv_p  stage2 vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_inv2    above  stage2 inv_p  vdd    sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_invfb   inv_p  above  vss    vdd    sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn_inv2    above  stage2 inv_n  vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn_inv1    inv_n  stage2 vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn_invfb   inv_n  above  vdd    vss    sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* NAND of ref_ok and the inverted stage2

xmp_nand1   pgb    above  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_nand2   pgb    ref_ok vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_nand1   pgb    above  stack  vss    sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmn_nand2   stack  ref_ok vss    vss    sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26

* output inverter
xmp_out     pg     pgb    vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_out     pg     pgb    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* --------------------------------------------------------------------------
* Wire loads
* --------------------------------------------------------------------------

cwire_sel    sel    vss  3f
cwire_tail   tail   vss  2f
cwire_mirror mirror vss  2f
cwire_stage1 stage1 vss  2f
cwire_stage2 stage2 vss  2f
cwire_above  above  vss  2f
cwire_inv_p  inv_p  vss  1f
cwire_inv_n  inv_n  vss  1f
cwire_pgb    pgb    vss  3f
cwire_pg     pg     vss  5f

.ends pgcomp
