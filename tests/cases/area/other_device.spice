* other_device.spice  a kit device with no area rule
.subckt other_device a b
xd1  a b      sky130_fd_pr__diode_pd2nw_05v5 area=49 perim=28
.ends other_device
