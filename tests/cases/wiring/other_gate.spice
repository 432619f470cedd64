* the far device is gated by GC, so only the near one is fed from S with gate G
.subckt other D G GC S B
R0 S S__1 0.1
R1 S S__2 0.3
X0 D G S__1 B sg13_hv_nmos w=1u l=0.45u
X1 D GC S__2 B sg13_hv_nmos w=1u l=0.45u
.ends
