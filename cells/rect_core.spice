* ==========================================================================
* rect_core.spice  four-stage PV-biased rectifier core
* ==========================================================================

.subckt rect_core rfp rfn vss vrail v1 v2 v3 nb1 nb2 nb3 nb4 pb1 pb2 pb3 pb4

* --------------------------------------------------------------------------
* Stages
* --------------------------------------------------------------------------
xs1  rfp rfn vss v1    nb1 pb1 vss   rect_stage
xs2  rfp rfn v1  v2    nb2 pb2 vss   rect_stage
xs3  rfp rfn v2  v3    nb3 pb3 vss   rect_stage
xs4  rfp rfn v3  vrail nb4 pb4 vss   rect_stage

* --------------------------------------------------------------------------
* Photocells, PV-only references
* --------------------------------------------------------------------------
* Each bias is V_PV from the device's own source, so it never exceeds V_PV.
* The SVC+PV references (NMOS cells on the stage output, PMOS cells on the
* stage input) compensate more at low power but over-compensate at -5 dBm
* and stop the cascade at ss and 70 C (doc/notes/pv_wiring.md).

* NMOS gates ride V_PV above the stage input
xpn1  vss   nb1 vss    pv_bias_n
xpn2  v1    nb2 vss    pv_bias_n
xpn3  v2    nb3 vss    pv_bias_n
xpn4  v3    nb4 vss    pv_bias_n

* PMOS gates ride V_PV below the stage output
xpp1  v1    pb1 vrail  pv_bias_p
xpp2  v2    pb2 vrail  pv_bias_p
xpp3  v3    pb3 vrail  pv_bias_p
xpp4  vrail pb4 vrail  pv_bias_p

* Deep-nwell and well junctions and every wire load come from the extraction
* of layout/rect_core.py, so the schematic carries none.

* --------------------------------------------------------------------------
* Smoothing
* --------------------------------------------------------------------------
xcs1   v1    vss   sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcs2   v2    vss   sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcs3   v3    vss   sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcsr   vrail vss   sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

.ends rect_core
