linamp crossover current at mid code without calibration

* The switching-stage source follows OUT, so the OUT pin current is exactly iout
* (v(ictl)), which source stepping ramps with the supplies. It stops following
* outside 0.1 V to VDD - 0.1 V, which leaves OUT its 20 ohm at the first Newton
* step; without that the first step threw OUT to megavolts at -40 C.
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
Viout ictl 0 {iout}
Bsw 0 out I = max(min(v(out), {vdd} - 0.1), 0.1)/20 - v(ictl)

Xdut vdd vddp 0 inp out out iref t4 t3 t2 t1 t0 duty imon linamp

* a start for XOVER's integrating stage, whose node gmin and source stepping
* fail to find at some -40 C conditions, and for the hold's lines and its weak
* nodes at their released levels
.nodeset v(xdut.xxover.i)=1.0 v(xdut.xxover.ki)=1.3 v(xdut.hold)=0 v(xdut.holdb)=3.3 v(xdut.xbias.h)=0 v(xdut.xbias.dl)=0 v(xdut.xdac.ss)=0

* the main PMOS current is the VDDP current less the IMON copy of its sense current
.control
* transient operating point in 10 ns steps when the others fail; 100 ns failed at -40 C
optran 1 1 1 10n 20u 0
op
let icross_ma = (-i(vddp) - i(vimon))*1000
print icross_ma
.endc
.end
