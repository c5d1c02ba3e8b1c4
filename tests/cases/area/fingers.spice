* fingers.spice  16 fingers of 10 um, 160 um in all
.subckt fingers a b
xm1  a b a a  sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 nf=16 ad=24.65 as=24.65 pd=185.8 ps=185.8
xr1  a b b    sky130_fd_pr__res_xhigh_po w=0.35 l=1000
.ends fingers
