* ==========================================================================
* clamp_detect.spice  coarse clamp level detector, process-tracking
* ==========================================================================

.subckt clamp_detect vdd vss en trip

* --------------------------------------------------------------------------
* Divider
* --------------------------------------------------------------------------

* 25 MOhm of res_xhigh_po, so about 40 nA at a 1 V rail. The level is
* 0.112 V (threshold difference) over the middle leg's share, about 1.7 V.
xrtop    vdd   hi     vss   sky130_fd_pr__res_xhigh_po w=0.35 l=2850
xrmid    hi    lo     vss   sky130_fd_pr__res_xhigh_po w=0.35 l=295
xrbot    lo    foot   vss   sky130_fd_pr__res_xhigh_po w=0.35 l=1250

* Capacitors across the legs, with the pair's gates, hold the tap ratio on
* fast edges. They were tuned on a 200 V/us edge, where the middle leg
* carries about 0.069 of the rail against 0.067 at DC.
xctop    vdd   hi     sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
xcmid    hi    lo     sky130_fd_pr__cap_mim_m3_1 w=9.75 l=9.75
xcbot    lo    foot   sky130_fd_pr__cap_mim_m3_1 w=1    l=1

* footer, off while en is low
xfoot    foot  en     vss   vss  sky130_fd_pr__nfet_01v8     w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58

* --------------------------------------------------------------------------
* Threshold-difference comparator
* --------------------------------------------------------------------------

* Same W and L, so the currents balance where hi less lo equals the
* threshold difference. At L = 2 um that difference is 0.109 to 0.115 V
* over tt, ss and ff.
xstd     mir   hi     foot  vss  sky130_fd_pr__nfet_01v8     w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58
xlvt     cmp   lo     foot  vss  sky130_fd_pr__nfet_01v8_lvt w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58

* mirror, std side into the lvt side
xmd      mir   mir    vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xmo      cmp   mir    vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58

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

* level injection, some microamperes into the sink above the level
xinj     trip  xb     vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=2    ad=0.12  as=0.12  pd=1.42  ps=1.42

* Edge path. 26 fF into 7.4 MOhm lifts trip by about 0.3 V on the 1.5 V/us
* gating ramp and by a share of the edge on steep ones, so the clamp acts in
* proportion to the slew before the comparator has decided. A stronger edge
* path that switched the pull-up fully made the rail collapse to 0.9 V and
* rebound past 1.9 V.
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
cwire_foot  foot  vss  3f
cwire_mir   mir   vss  2f
cwire_cmp   cmp   vss  2f
cwire_xb    xb    vss  2f
cwire_nmid  nmid  vss  1f
cwire_trip  trip  vss  3f
cwire_enb   enb   vss  1f

.ends clamp_detect
