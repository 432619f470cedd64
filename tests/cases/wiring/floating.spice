* the device node is on a piece of S that no resistor reaches
.subckt floating D G S B
R0 S S__1 0.1
X0 D G S__2 B sg13_hv_nmos w=1u l=0.45u
.ends
