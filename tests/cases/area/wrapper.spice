* wrapper.spice  one MOS and an instance of a subcircuit of its own file
.subckt inner a b
xm1  a b a a  sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends inner
.subckt wrapper a b
xinner  a b  inner
xfar    a b  unit
.ends wrapper
