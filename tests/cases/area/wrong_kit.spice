* wrong_kit.spice  a device of a kit that is not on this machine
.subckt wrong_kit a b
xm1  a b a a  nokit_fd_pr__nfet_01v8 w=2 l=0.5
.ends wrong_kit
