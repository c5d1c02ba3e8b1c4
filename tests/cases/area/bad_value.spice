* bad_value.spice  a width that is not a number
.subckt bad_value a b
xm1  a b a a  sky130_fd_pr__nfet_01v8 w={wide} l=0.5
.ends bad_value
