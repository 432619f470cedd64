.subckt garbled D G S B
R0 S S__1 0.1
this line is not spice
X0 D G S__1 B sg13_hv_nmos w=1u l=0.45u
.ends
