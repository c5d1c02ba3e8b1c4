* ==========================================================================
* loadsw.spice  PMOS load switch with rail-domain driver
* ==========================================================================

.subckt loadsw vdd vss pg vsw

* --------------------------------------------------------------------------
* Driver, pg to the switch gate and to the clamp
* --------------------------------------------------------------------------

* The gate is pulled down through 40 um of always-on channel, so the
* switch closes on a Miller plateau and vsw charges in about a microsecond.
* A hard pull dumps the vsw load onto the rail at once and dips it by about
* 9%. The long devices hang off the rail, not pg, to keep pg's load small.
* The 40 um is two devices because the continuous models end at 20.2 um.
* The pg device sits at the bottom of the stack. While pg is low the long
* devices then rest at the gate's level with no channel, and a rail edge
* moves them with the rail. With pg's device on top they rested inverted
* at vss, and a 1 V rail edge pumped their channel charge into the inner
* nodes (11 V at ff in rail_step).
xmp_gate    gate   pg     vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_limit1  gate   vdd    limit1 vss    sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xmn_limit2  limit1 vdd    limit2 vss    sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xmn_gate    limit2 pg     vss    vss    sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* clamp inverter
xmp_clampdrv pgb   pg     vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_clampdrv pgb   pg     vss    vss    sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58

* --------------------------------------------------------------------------
* Switch, 16 x 10 um at 0.5 um, below 100 Ohm at 1.1 V at ss and 0 C
* --------------------------------------------------------------------------

* Low-threshold PMOS is needed for a 1.1 V rail at ss. It leaks up to
* about 1 uA when off at ff and 70 C, so vsw has its own pull-down.
* One 16-finger device: a switch needs no matching, and sixteen instances
* cost the whole-chain transient a tenth of its time.
xmp_sw      vsw    gate   vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 nf=16 ad=24.65 as=24.65 pd=185.8 ps=185.8

* off-state pull-down, holds vsw near 0 V against the switch leakage
xmn_clamp   vsw    pgb    vss    vss    sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* --------------------------------------------------------------------------
* Wire loads
* --------------------------------------------------------------------------

cwire_pgb   pgb    vss  3f
cwire_gate  gate   vss  20f
cwire_vsw   vsw    vss  50f

.ends loadsw
