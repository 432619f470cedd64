linamp with IREF absent: supplies ramped, undriven nodes started at each rail

* VDD and VDDP ramp from 0 to 3.3 V in 10 us and IREF never arrives, so every
* bias line floats and only the hold keeps the gates off. The gates and the
* detector's own nodes start at t = 0 with supplies still at 0 V: rail 0 puts
* every one at 0 V, rail 1 at 3.3 V, rail 2 each at the rail that would turn
* its output device on or release the hold (PG and H and DL low, NG and HB
* high), and rail 3 each at the other. A node started at 3.3 V sits above both
* supplies until they rise, which is harder than any state leakage can reach.
.param rail=0
.param low={rail > 0.5 && rail < 1.5 ? vdd : (rail > 2.5 ? vdd : 0)}
.param high={rail > 0.5 && rail < 2.5 ? vdd : 0}

* no shunt and no DC solution: with uic every other node starts at 0 V
Vdd vdd 0 pwl(0 0 10u {vdd})
Vddp vddp 0 pwl(0 0 10u {vdd})
Vinp inp 0 1.65
Vimon imon 0 pwl(0 0 10u 1.65)
Vt4 t4 0 1.2
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
Rload out 0 20
Cload out 0 50p
Bsw 0 out I = v(vddp)/40
Vo pin out 0

Xdut vdd vddp 0 inp out pin iref t4 t3 t2 t1 t0 duty imon linamp

.ic v(xdut.pg)={low} v(xdut.xbias.h)={low} v(xdut.xbias.dl)={low}
.ic v(xdut.ng)={high} v(xdut.xbias.hb)={high}

* the through-current is the smaller of the main PMOS and NMOS currents, as in
* benches/linamp/startup.sp, over the whole run
.control
tran 10n 40u uic
let ip = -i(vddp) - i(vimon)
let in = ip - i(vo)
let through = 1000*(ip*(ip le in) + in*(ip gt in))
meas tran most max through
let through_ma = most
let hold_end_v = v(xdut.hold)[length(v(xdut.hold)) - 1]
print through_ma hold_end_v
.endc
.end
