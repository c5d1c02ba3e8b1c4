* no_length.spice  a MOS without l
.subckt no_length a b
xm1  a b a a  sky130_fd_pr__nfet_01v8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends no_length
