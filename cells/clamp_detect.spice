* ==========================================================================
* clamp_detect.spice  coarse clamp level detector, process-tracking
* ==========================================================================

.subckt clamp_detect vdd vss en trip

* --------------------------------------------------------------------------
* Divider
* --------------------------------------------------------------------------

* 25 MOhm of res_xhigh_po, to keep the draw at a low rail in tens of
* nanoamperes. The level is the threshold difference over the middle leg's
* share of the rail.
xrtop    head  hi     vss   sky130_fd_pr__res_xhigh_po w=0.35 l=2850
xrmid    hi    lo     vss   sky130_fd_pr__res_xhigh_po w=0.35 l=295
xrbot    lo    vss    vss   sky130_fd_pr__res_xhigh_po w=0.35 l=1250

* Capacitors across the legs, with the pair's gates, hold the tap ratio on
* fast edges. Their values were set on a 200 V/us edge, and the lo tap then
* leads its DC share slightly, which speeds the pair up.
xctop    vdd   hi     sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
xcmid    hi    lo     sky130_fd_pr__cap_mim_m3_1 w=9.75 l=9.75
xcbot    lo    vss    sky130_fd_pr__cap_mim_m3_1 w=1    l=1

* Header, off while en is low. The divider then rests at vss through its
* own legs. A footer left it floating at the rail, and the operating points
* of lim_loop at ss and ff overflowed a res_xhigh_po body model.
xhead    head  enb    vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

* --------------------------------------------------------------------------
* Threshold-difference comparator
* --------------------------------------------------------------------------

* Same W and L, so the currents balance where hi less lo equals the
* threshold difference. L is 2 um because the difference is flat over the
* corners only at that length or more.
xstd     mir   hi     vss   vss  sky130_fd_pr__nfet_01v8     w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58
xlvt     cmp   lo     vss   vss  sky130_fd_pr__nfet_01v8_lvt w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58

* mirror, std side into the lvt side, 2/2 um for its share of the level
* mismatch
xmd      mir   mir    vdd   vdd  sky130_fd_pr__pfet_01v8     w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58
xmo      cmp   mir    vdd   vdd  sky130_fd_pr__pfet_01v8     w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58

* Holds cmp low against the mirror's junction coupling on a fast rail edge,
* while the pair carries almost nothing at a low rail.
xccmp    cmp   vss    sky130_fd_pr__cap_mim_m3_1 w=2.2  l=2.2

* --------------------------------------------------------------------------
* Output
* --------------------------------------------------------------------------

* xb falls once cmp rises with en high
xnp1     xb    cmp    vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
xnp2     xb    en     vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
xnn1     xb    cmp    nmid  vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26  ps=2.26
xnn2     nmid  en     vss   vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26  ps=2.26

* Level injection into the sink. Long, so that a comparator still high
* after the rail has collapsed lifts trip little at a low rail.
xinj     trip  xb     vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=2    ad=0.12  as=0.12  pd=1.42  ps=1.42

* Edge path. 26 fF into 7.4 MOhm lifts trip in proportion to the slew,
* and on steep edges by a share of the edge, so the clamp acts before the
* comparator has decided. The product of the two is held small enough that
* the 1.5 V/us gating ramp leaves trip under the trip stage's threshold.
* An edge path through logic switched the pull-up fully, and the rail fell
* to 0.9 V and rebounded past 1.9 V.
xcsu     vdd   trip   sky130_fd_pr__cap_mim_m3_1 w=3.6  l=3.6
xrsink   trip  vss    vss   sky130_fd_pr__res_xhigh_po w=0.35 l=1300

* trip held low while en is low
xenp     enb   en     vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
xenn     enb   en     vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
xoff     trip  enb    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42

* --------------------------------------------------------------------------
* Estimated wire loads
* --------------------------------------------------------------------------

* MIM bottom plates included, about 0.04 fF/um2
cwire_hi    hi    vss  3f
cwire_lo    lo    vss  5f
cwire_head  head  vss  3f
cwire_mir   mir   vss  2f
cwire_cmp   cmp   vss  2f
cwire_xb    xb    vss  2f
cwire_nmid  nmid  vss  1f
cwire_trip  trip  vss  3f
cwire_enb   enb   vss  1f

.ends clamp_detect
