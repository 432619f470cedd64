* two branches from the port, 0.1 and 0.3 ohm, each feeding one device
.subckt branches D G S B
R0 S S__1 0.1
R1 S S__2 0.3
X0 D G S__1 B sg13_hv_nmos w=1u l=0.45u
X1 D G S__2 B sg13_hv_nmos w=1u l=0.45u
.ends
