* pex_core.spice  extracted-netlist excerpt for the photocell patch
.subckt rect_core nb1 vss v1 pb1 xs1_a xs1_gn1
X2 nb1 vss sky130_fd_pr__diode_pd2nw_05v5 perim=28 area=49
X10 v1 pb1 sky130_fd_pr__diode_pw2nd_05v5 perim=28 area=49 rs_int=0
X4 xs1_a xs1_gn1 vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.87 pd=6.58 as=0.87 ps=3.58 w=3 l=0.35
C0 nb1 vss 1.2e-15
.ends rect_core
