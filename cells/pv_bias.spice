* ==========================================================================
* pv_bias.spice  photocell gate-bias cells, NMOS and PMOS gates
* ==========================================================================

* --------------------------------------------------------------------------
* NMOS-gate cell: p+/nwell photocell, bias sits V_PV above ref
* --------------------------------------------------------------------------
.subckt pv_bias_n ref bias well

* photocell, 7 x 7 um
* rs_int=0 because the kit's sub-nano-ohm series resistance makes the matrix singular
xpv    bias ref      sky130_fd_pr__diode_pd2nw_05v5 area=49 perim=28 rs_int=0

* hold capacitor, 1.5 pF, 10 x the two gate nodes it feeds (2 x 60 to 75 fF)
xhold  bias ref      sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4

.ends pv_bias_n

* --------------------------------------------------------------------------
* PMOS-gate cell: n+/pwell photocell in a deep-nwell pocket, bias sits V_PV below ref
* --------------------------------------------------------------------------
.subckt pv_bias_p ref bias well

* well ties the deep nwell and is open here: the pocket's junction to it is
* simulated from the extracted core only, as LVS refuses an ideal capacitor.

* photocell, 7 x 7 um
xpv    ref bias      sky130_fd_pr__diode_pw2nd_05v5 area=49 perim=28 rs_int=0

* hold capacitor, 1.5 pF
xhold  bias ref      sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4

.ends pv_bias_p
