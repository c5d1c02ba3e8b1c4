* ==========================================================================
* divider.spice  shared rail divider for limiter and power-good
* ==========================================================================

.subckt divider vdd vss t_lim t_on t_off

* --------------------------------------------------------------------------
* 34 units of res_xhigh_po, 0.92 MOhm each, 31 MOhm in all
* --------------------------------------------------------------------------

* Only tap ratios matter here, so res_xhigh_po's missing temperature
* coefficient cancels. Each leg is one instance of its units in series: the
* model's body resistance is behavioral, and 34 instances on the rail made
* the whole-chain transient twice as slow. A leg's mismatch is that of its
* whole area, as for the units it is drawn from.

* t_lim at 10/34 of the rail
xrlim   t_lim  vss    vss  sky130_fd_pr__res_xhigh_po w=0.35 l=1250

* t_on at 17/34 of the rail, 7 units
xron    t_on   t_lim  vss  sky130_fd_pr__res_xhigh_po w=0.35 l=875

* t_off at 19/34 of the rail, 2 units
xroff   t_off  t_on   vss  sky130_fd_pr__res_xhigh_po w=0.35 l=250

* upper leg, 15 units
xrtop   vdd    t_off  vss  sky130_fd_pr__res_xhigh_po w=0.35 l=1875

* --------------------------------------------------------------------------
* Wire loads
* --------------------------------------------------------------------------

cwire_lim   t_lim  vss  5f
cwire_on    t_on   vss  3f
cwire_off   t_off  vss  3f

.ends divider
