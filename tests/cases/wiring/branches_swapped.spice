* the same branches, the far one first
.subckt branches D G S B
R0 S S__2 0.3
R1 S S__1 0.1
X1 S__2 G D B sg13_hv_nmos w=1u l=0.45u
X0 D G S__1 B sg13_hv_nmos w=1u l=0.45u
.ends
