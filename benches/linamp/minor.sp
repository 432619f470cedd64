linamp minor loop gain by Tian probe at the XOVER injection

* minor.py breaks the gate line from XOVER's Q diode to every gate on it (the
* two injection copies and the integrating stage's input) and puts the probe
* in it: Vminor from the diode (Q) to the gates (QI) and Iminor into Q. Both
* sensed currents reach Q through the minimum selection, so the probe sees the
* whole minor loop, whichever side carries the smaller current. The major loop
* stays closed.
.param vout=1.65 iout=0 code=16

* a 100 Mohm shunt on every node (10 nA per volt), with which the operating point
* converges from gmin or source stepping at most conditions
.option rshunt=1e8

Vdd vdd 0 {vdd}
Vddp vddp 0 {vdd}
Vinp inp 0 {vout}
Iref 0 iref 10u
Vimon imon 0 1.65
Vt4 t4 0 {1.2*floor(code/16)}
Vt3 t3 0 {1.2*(floor(code/8)-2*floor(code/16))}
Vt2 t2 0 {1.2*(floor(code/4)-2*floor(code/8))}
Vt1 t1 0 {1.2*(floor(code/2)-2*floor(code/4))}
Vt0 t0 0 {1.2*(code-2*floor(code/2))}
Rload out 0 20
Cload out 0 50p
Isw 0 out dc {vout/20 - iout}

Xdut vdd vddp 0 inp out out iref t4 t3 t2 t1 t0 duty imon linamp

* a start for XOVER's integrating stage, whose node gmin and source stepping
* fail to find at some -40 C conditions, and for the hold's lines and its weak
* nodes at their released levels
.nodeset v(xdut.xxover.i)=1.0 v(xdut.xxover.ki)=1.3 v(xdut.hold)=0 v(xdut.holdb)=3.3 v(xdut.xbias.h)=0 v(xdut.xbias.dl)=0 v(xdut.xdac.ss)=0

.control
* transient operating point in 10 ns steps when the others fail; 100 ns failed at -40 C
optran 1 1 1 10n 20u 0
alter @v.xdut.xxover.vminor[acmag] = 1
ac dec 40 1 10g
let tv = -v(xdut.q)/v(xdut.xxover.qi)
set voltage_run = $curplot
alter @v.xdut.xxover.vminor[acmag] = 0
alter @i.xdut.xxover.iminor[acmag] = 1
ac dec 40 1 10g

* return ratio as in the loop bench, with Q for OUT and QI for INN
let tv = {$voltage_run}.tv
let g = -i(v.xdut.xxover.vminor)
let r = g*(1 + tv)
let loop = (tv - r)/(1 + r)
let loop_mag = mag(loop)
let loop_deg = cph(loop)*180/pi
meas ac ugf when loop_mag=1 fall=1
meas ac phase_deg find loop_deg at=ugf

let gain = loop_mag[0]
let dc_deg = loop_deg[0]
let ugf_mhz = ugf/1e6
let pm_deg = 180 + phase_deg
print gain dc_deg ugf_mhz pm_deg
.endc
.end
