* stand-in for linamp whose only loop is a minor loop of set gain and poles
.subckt linamp VDD VDDP VSS INP INN OUT IREF TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] DUTY IMON
+ params: gain=100 first=10k second=2meg sign=1
XXOVER VSS Q PG linamp_xover params: gain={gain} second={second} sign={sign}
Rpg PG VSS 100k
Cpg PG VSS {1/(2*3.14159265*100k*first)}

* pins the benches drive, tied so that no node floats
Rinp INP VSS 1meg
Rinn INN VSS 1meg
Riref IREF VSS 100k
Rimon IMON VSS 1meg
Rduty DUTY VSS 1meg
Rtrim4 TRIM[4] VSS 1meg
Rtrim3 TRIM[3] VSS 1meg
Rtrim2 TRIM[2] VSS 1meg
Rtrim1 TRIM[1] VSS 1meg
Rtrim0 TRIM[0] VSS 1meg
Rvdd VDD VSS 1meg
Rvddp VDDP VSS 1meg
.ends linamp

* Q is a 1 kohm node with the second pole, and the loop closes from PG back into Q: 1 mS from Q into PG at
* each copy's gate, 1e-5 x gain S from PG out of Q, so the loop gain is gain at DC
.subckt linamp_xover VSS Q PG params: gain=100 second=2meg sign=1
RQ Q VSS 1k
CQ Q VSS {1/(2*3.14159265*1k*second)}
XMXP PG Q VSS VSS inject
XMXN PG Q VSS VSS inject
XPAIRI VSS VSS VSS Q VSS VSS integrator
GBACK Q VSS PG VSS {sign*1e-5*gain}
.ends linamp_xover

* the integrating stage's input on Q, 1 Tohm, which adds nothing to the loop
.subckt integrator DA DB GA GB S B
RB GB S 1e12
.ends integrator

.subckt inject D G S B
GCOPY S D G S 0.5m
.ends inject
