* two resistors in series from the port to one source node
.subckt series D G S B
R0 S S__1 0.1
R1 S__1 S__2 0.2
X0 D G S__2 B sg13_hv_nmos w=1u l=0.45u
.ends
