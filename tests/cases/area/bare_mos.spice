* bare_mos.spice  a bare M card instead of the kit subcircuit
.subckt bare_mos a b
m1   a b a a  nmos w=2u l=0.5u
.ends bare_mos
