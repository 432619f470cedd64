* the port is not a node of the resistors of S
.subckt unreached D G S B
R0 S__3 S__1 0.1
X0 D G S__1 B sg13_hv_nmos w=1u l=0.45u
.ends
