* a resistor from a piece of S to D
.subckt joined D G S B
R0 S S__1 0.1
R1 S__1 D 0.1
X0 D G S__1 B sg13_hv_nmos w=1u l=0.45u
.ends
