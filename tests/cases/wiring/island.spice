* a piece of S joined to the rest by no resistor, so ngspice finds no solution
.subckt island D G S B
R0 S S__1 0.1
R1 S__2 S__3 0.1
X0 D G S__1 B sg13_hv_nmos w=1u l=0.45u
X1 D G S__3 B sg13_hv_nmos w=1u l=0.45u
.ends
