* mixed.spice  one device of each kind, a continuation and a wire load
.subckt mixed a b
xm1  a b a a  sky130_fd_pr__pfet_01v8_lvt w=2
+ l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr1  a b b    sky130_fd_pr__res_high_po w=0.35 l=100
xc1  a b      sky130_fd_pr__cap_mim_m3_1 w=10 l=10
cwire_a  a  b  5f
.ends mixed
