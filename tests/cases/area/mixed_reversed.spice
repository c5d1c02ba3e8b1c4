* mixed_reversed.spice  the devices of mixed.spice in the opposite order
.subckt mixed a b
cwire_a  a  b  5f
xc1  a b      sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xr1  a b b    sky130_fd_pr__res_high_po w=0.35 l=100
xm1  a b a a  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends mixed
