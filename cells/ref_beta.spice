* ==========================================================================
* ref_beta.spice  self-biased beta-multiplier reference with start-up
* ==========================================================================

.subckt ref_beta vdd vss vref nbias ref_ok

* --------------------------------------------------------------------------
* PMOS mirror, 8 um2 units, W/L 0.5, source degenerated
* --------------------------------------------------------------------------

* Every unit has 6.8 MOhm of res_high_po in its source, as long as the core
* resistor, so each drops the core's 70 mV. That cuts the current error of
* a threshold offset by about three without adding gate capacitance on gp.
* The resistor bodies are tied to the rail, so a rail edge does not reach
* the sources through them.

* core pair
xmp_left    n1     gp     s_left   vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_right   gp     gp     s_right  vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr_left     vdd    s_left   vdd    sky130_fd_pr__res_high_po w=0.35 l=6800
xr_right    vdd    s_right  vdd    sky130_fd_pr__res_high_po w=0.35 l=6800

* vref injection, four times the unit current
xmp_ref1    vref   gp     s_ref1   vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_ref2    vref   gp     s_ref2   vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_ref3    vref   gp     s_ref3   vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_ref4    vref   gp     s_ref4   vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr_ref1     vdd    s_ref1   vdd    sky130_fd_pr__res_high_po w=0.35 l=6800
xr_ref2     vdd    s_ref2   vdd    sky130_fd_pr__res_high_po w=0.35 l=6800
xr_ref3     vdd    s_ref3   vdd    sky130_fd_pr__res_high_po w=0.35 l=6800
xr_ref4     vdd    s_ref4   vdd    sky130_fd_pr__res_high_po w=0.35 l=6800

* unit current to the CTAT diode of the vref network
xmp_diode   dvgs   gp     s_diode  vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr_diode    vdd    s_diode  vdd    sky130_fd_pr__res_high_po w=0.35 l=6800

* unit current to the nbias diode
xmp_bias    nbias  gp     s_bias   vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr_bias     vdd    s_bias   vdd    sky130_fd_pr__res_high_po w=0.35 l=6800

* quarter current to the ref_ok detector
xmp_sense   sense  gp     s_sense  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xr_sense    vdd    s_sense  vdd    sky130_fd_pr__res_high_po w=0.35 l=27200

* --------------------------------------------------------------------------
* NMOS pair, ratio 8, 10 um2 units
* --------------------------------------------------------------------------

xmn_left    n1     n1     vss    vss    sky130_fd_pr__nfet_01v8 w=2.83 l=3.54 ad=0.821 as=0.821 pd=6.24 ps=6.24

xmn_right1  gp     n1     src    vss    sky130_fd_pr__nfet_01v8 w=2.83 l=3.54 ad=0.821 as=0.821 pd=6.24 ps=6.24
xmn_right2  gp     n1     src    vss    sky130_fd_pr__nfet_01v8 w=2.83 l=3.54 ad=0.821 as=0.821 pd=6.24 ps=6.24
xmn_right3  gp     n1     src    vss    sky130_fd_pr__nfet_01v8 w=2.83 l=3.54 ad=0.821 as=0.821 pd=6.24 ps=6.24
xmn_right4  gp     n1     src    vss    sky130_fd_pr__nfet_01v8 w=2.83 l=3.54 ad=0.821 as=0.821 pd=6.24 ps=6.24
xmn_right5  gp     n1     src    vss    sky130_fd_pr__nfet_01v8 w=2.83 l=3.54 ad=0.821 as=0.821 pd=6.24 ps=6.24
xmn_right6  gp     n1     src    vss    sky130_fd_pr__nfet_01v8 w=2.83 l=3.54 ad=0.821 as=0.821 pd=6.24 ps=6.24
xmn_right7  gp     n1     src    vss    sky130_fd_pr__nfet_01v8 w=2.83 l=3.54 ad=0.821 as=0.821 pd=6.24 ps=6.24
xmn_right8  gp     n1     src    vss    sky130_fd_pr__nfet_01v8 w=2.83 l=3.54 ad=0.821 as=0.821 pd=6.24 ps=6.24

* --------------------------------------------------------------------------
* Reference resistor and vref summing network (res_high_po, one type)
* --------------------------------------------------------------------------

* The core and summing resistors are chains of units, which match the
* ratios and spread the body capacitance along the chain, where a single
* long device puts half of it on vref. The summing network uses 425 um
* units and twice the current of an 850 um network, because its body
* capacitance sets the settling of vref after start-up.

* degeneration, 8 units, sets 10 nA from about 70 mV
xr_core01     src        core_01    vss    sky130_fd_pr__res_high_po w=0.35 l=850
xr_core02     core_01    core_02    vss    sky130_fd_pr__res_high_po w=0.35 l=850
xr_core03     core_02    core_03    vss    sky130_fd_pr__res_high_po w=0.35 l=850
xr_core04     core_03    core_04    vss    sky130_fd_pr__res_high_po w=0.35 l=850
xr_core05     core_04    core_05    vss    sky130_fd_pr__res_high_po w=0.35 l=850
xr_core06     core_05    core_06    vss    sky130_fd_pr__res_high_po w=0.35 l=850
xr_core07     core_06    core_07    vss    sky130_fd_pr__res_high_po w=0.35 l=850
xr_core08     core_07    vss        vss    sky130_fd_pr__res_high_po w=0.35 l=850

* vref sums a share of the CTAT diode voltage and the PTAT injection
* upper leg, 9 units
xr_top01      vref       top_01     vss    sky130_fd_pr__res_high_po w=0.35 l=425
xr_top02      top_01     top_02     vss    sky130_fd_pr__res_high_po w=0.35 l=425
xr_top03      top_02     top_03     vss    sky130_fd_pr__res_high_po w=0.35 l=425
xr_top04      top_03     top_04     vss    sky130_fd_pr__res_high_po w=0.35 l=425
xr_top05      top_04     top_05     vss    sky130_fd_pr__res_high_po w=0.35 l=425
xr_top06      top_05     top_06     vss    sky130_fd_pr__res_high_po w=0.35 l=425
xr_top07      top_06     top_07     vss    sky130_fd_pr__res_high_po w=0.35 l=425
xr_top08      top_07     top_08     vss    sky130_fd_pr__res_high_po w=0.35 l=425
xr_top09      top_08     dvgs       vss    sky130_fd_pr__res_high_po w=0.35 l=425

* lower leg, 30 units
xr_bottom01   vref       bottom_01  vss    sky130_fd_pr__res_high_po w=0.35 l=425
xr_bottom02   bottom_01  bottom_02  vss    sky130_fd_pr__res_high_po w=0.35 l=425
xr_bottom03   bottom_02  bottom_03  vss    sky130_fd_pr__res_high_po w=0.35 l=425
xr_bottom04   bottom_03  bottom_04  vss    sky130_fd_pr__res_high_po w=0.35 l=425
xr_bottom05   bottom_04  bottom_05  vss    sky130_fd_pr__res_high_po w=0.35 l=425
xr_bottom06   bottom_05  bottom_06  vss    sky130_fd_pr__res_high_po w=0.35 l=425
xr_bottom07   bottom_06  bottom_07  vss    sky130_fd_pr__res_high_po w=0.35 l=425
xr_bottom08   bottom_07  bottom_08  vss    sky130_fd_pr__res_high_po w=0.35 l=425
xr_bottom09   bottom_08  bottom_09  vss    sky130_fd_pr__res_high_po w=0.35 l=425
xr_bottom10   bottom_09  bottom_10  vss    sky130_fd_pr__res_high_po w=0.35 l=425
xr_bottom11   bottom_10  bottom_11  vss    sky130_fd_pr__res_high_po w=0.35 l=425
xr_bottom12   bottom_11  bottom_12  vss    sky130_fd_pr__res_high_po w=0.35 l=425
xr_bottom13   bottom_12  bottom_13  vss    sky130_fd_pr__res_high_po w=0.35 l=425
xr_bottom14   bottom_13  bottom_14  vss    sky130_fd_pr__res_high_po w=0.35 l=425
xr_bottom15   bottom_14  bottom_15  vss    sky130_fd_pr__res_high_po w=0.35 l=425
xr_bottom16   bottom_15  bottom_16  vss    sky130_fd_pr__res_high_po w=0.35 l=425
xr_bottom17   bottom_16  bottom_17  vss    sky130_fd_pr__res_high_po w=0.35 l=425
xr_bottom18   bottom_17  bottom_18  vss    sky130_fd_pr__res_high_po w=0.35 l=425
xr_bottom19   bottom_18  bottom_19  vss    sky130_fd_pr__res_high_po w=0.35 l=425
xr_bottom20   bottom_19  bottom_20  vss    sky130_fd_pr__res_high_po w=0.35 l=425
xr_bottom21   bottom_20  bottom_21  vss    sky130_fd_pr__res_high_po w=0.35 l=425
xr_bottom22   bottom_21  bottom_22  vss    sky130_fd_pr__res_high_po w=0.35 l=425
xr_bottom23   bottom_22  bottom_23  vss    sky130_fd_pr__res_high_po w=0.35 l=425
xr_bottom24   bottom_23  bottom_24  vss    sky130_fd_pr__res_high_po w=0.35 l=425
xr_bottom25   bottom_24  bottom_25  vss    sky130_fd_pr__res_high_po w=0.35 l=425
xr_bottom26   bottom_25  bottom_26  vss    sky130_fd_pr__res_high_po w=0.35 l=425
xr_bottom27   bottom_26  bottom_27  vss    sky130_fd_pr__res_high_po w=0.35 l=425
xr_bottom28   bottom_27  bottom_28  vss    sky130_fd_pr__res_high_po w=0.35 l=425
xr_bottom29   bottom_28  bottom_29  vss    sky130_fd_pr__res_high_po w=0.35 l=425
xr_bottom30   bottom_29  vss        vss    sky130_fd_pr__res_high_po w=0.35 l=425

* CTAT diode, two units at the unit current, kept off the core so that no
* third operating point exists
xmn_diode1  dvgs   dvgs   vss    vss    sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_diode2  dvgs   dvgs   vss    vss    sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* --------------------------------------------------------------------------
* Bias output
* --------------------------------------------------------------------------

xmn_bias    nbias  nbias  vss    vss    sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* --------------------------------------------------------------------------
* Start-up
* --------------------------------------------------------------------------

* The kick node is held high by PMOS leakage alone, so no state with vref
* at 0 V is stable at DC. A rail step reaches kick through the capacitor.
xmp_leak    kick   vdd    vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xck         vdd    kick          sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* The kick stops on n1, the gate of the NMOS side, so it ends once the
* NMOS side has caught up with the mirror. A stop on vref ended it with n1
* far behind, and the core then crept up on the slow gp mode.
xmn_stop    kick   n1     vss    vss    sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* injector on the PMOS gate, degenerated by 2.6 MOhm so that the current
* grows about linearly with the rail and does not overdrive gp at 1.9 V
xmn_inject  gp     kick   inject_00 vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr_inject01   inject_00  inject_01  vss    sky130_fd_pr__res_high_po w=0.35 l=850
xr_inject02   inject_01  inject_02  vss    sky130_fd_pr__res_high_po w=0.35 l=850
xr_inject03   inject_02  vss        vss    sky130_fd_pr__res_high_po w=0.35 l=850

* n1 carries nine NMOS gates and only one mirror unit feeds it, so it is
* charged directly while the kick lasts
xmp_kinv    kickb  kick   vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn_kinv    kickb  kick   vss    vss    sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_n1inj   n1     kickb  n1inj_0  vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr_n1inj    vdd    n1inj_0  vdd    sky130_fd_pr__res_high_po w=0.35 l=850

* --------------------------------------------------------------------------
* Output fill
* --------------------------------------------------------------------------

* The kick leaves the core near balance with vref, dvgs and nbias still far
* below their levels, and the unit currents charge their loads (the limiter
* and comparator inputs, the resistor bodies) in 15 us at ss. A second
* rail-edge node feeds each of them from the rail until vref reaches the
* stop level. The sources come from the rail, not from gp, so the fill does
* not disturb the core's balance.
xmp_fleak   fill   vdd    vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcf         vdd    fill          sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xmn_fstop   fill   vref   vss    vss    sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp_finv    fillb  fill   vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn_finv    fillb  fill   vss    vss    sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sources of 1.7 MOhm, switched off at the stop
xmp_fvref   vref   fillb  fvref_0  vdd  sky130_fd_pr__pfet_01v8_lvt w=1.68 l=4 ad=0.49 as=0.49 pd=3.94 ps=3.94
xr_fvref    vdd    fvref_0  vdd    sky130_fd_pr__res_high_po w=0.35 l=1700
xmp_fdvgs   dvgs   fillb  fdvgs_0  vdd  sky130_fd_pr__pfet_01v8_lvt w=1.68 l=4 ad=0.49 as=0.49 pd=3.94 ps=3.94
xr_fdvgs    vdd    fdvgs_0  vdd    sky130_fd_pr__res_high_po w=0.35 l=1700
xmp_fbias   nbias  fillb  fbias_0  vdd  sky130_fd_pr__pfet_01v8_lvt w=1.68 l=4 ad=0.49 as=0.49 pd=3.94 ps=3.94
xr_fbias    vdd    fbias_0  vdd    sky130_fd_pr__res_high_po w=0.35 l=1700

* --------------------------------------------------------------------------
* ref_ok detector
* --------------------------------------------------------------------------

* four unit devices on vref sink the quarter current once vref is within
* about 10% of nominal, which leaves room for vref mismatch at ss and 0 C
xmn_sense1  sense  vref   vss    vss    sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_sense2  sense  vref   vss    vss    sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_sense3  sense  vref   vss    vss    sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_sense4  sense  vref   vss    vss    sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NOR of sense, kick and fill. Below the core's headroom kick sits near the
* rail and sense well below it, so the wide NMOS on kick outleaks the narrow
* PMOS and holds ref_ok low from 0 V. fill holds ref_ok low until vref has
* reached the fill's stop level.
xmp_nor1    nor    sense  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp_nor3    nor2   fill   nor    vdd    sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp_nor2    ref_ok kick   nor2   vdd    sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn_nor1    ref_ok sense  vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn_nor2    ref_ok kick   vss    vss    sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_nor3    ref_ok fill   vss    vss    sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* --------------------------------------------------------------------------
* Wire loads
* --------------------------------------------------------------------------

cwire_gp    gp     vss    5f
cwire_n1    n1     vss    5f
cwire_src   src    vss    2f
cwire_vref  vref   vss    5f
cwire_nbias nbias  vss    5f
cwire_dvgs  dvgs   vss    2f
cwire_kick  kick   vss    2f
cwire_kickb kickb  vss    1f
cwire_fill  fill   vss    2f
cwire_fillb fillb  vss    2f
cwire_sense sense  vss    2f
cwire_ok    ref_ok vss    3f
cwire_nor2  nor2   vss    1f

.ends ref_beta
