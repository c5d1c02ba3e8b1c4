* model_core.spice  extracted-netlist excerpt for the model's device search
.subckt rect_core rfp rfn vss vrail v1 v2 v3 nb1 nb2 nb3 nb4 pb1 pb2 pb3 pb4
X3 pb4 xs4_gp1 xs4_gp1 pb4 sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=2
X8 pb2 pb2 xs2_gp1 pb2 sky130_fd_pr__pfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=3
X20 v1 xs2_gn2 xs2_b v1 sky130_fd_pr__nfet_01v8_lvt ad=0.87 pd=3.58 as=0.87 ps=6.58 w=3 l=0.35
X4 xs2_a xs2_gn1 v1 v1 sky130_fd_pr__nfet_01v8_lvt ad=0.87 pd=6.58 as=0.87 ps=3.58 w=3 l=0.35
X16 xs2_a xs2_gp1 v2 v2 sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=4.58 w=4 l=0.35
X2 nb1 vss sky130_fd_pr__diode_pd2nw_05v5 perim=28 area=49 rs_int=0
X10 v1 pb1 sky130_fd_pr__diode_pw2nd_05v5 perim=28 area=49 rs_int=0
X43 xs1_a rfp sky130_fd_pr__cap_mim_m3_1 l=15.8 w=15.8
Cw0 rfp vss 4.0e-14
Cw1 rfn vss 6.0e-14
Cw2 rfp rfn 1.0e-15
Cw3 rfp xs1_a 2.0e-14
.ends rect_core
