linamp supply rejection from VDD and from VDDP to OUT at 1 MHz

* The switching-stage source is a constant current at vout/20 less iout, so the
* AC runs see the 20 ohm load alone, as in the loop bench.
.param vout=1.65 iout=0 code=16

* a 100 Mohm shunt on every node (10 nA per volt), with which the operating point
* converges from gmin or source stepping at most conditions
.option rshunt=1e8

Vdd vdd 0 dc {vdd} ac 0
Vddp vddp 0 dc {vdd} ac 0
Vinp inp 0 dc {vout} ac 0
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
alter @vdd[acmag] = 1
ac lin 1 1meg 1meg
let psrr_vdd_db = -20*log10(mag(v(out)/v(vdd)))
print psrr_vdd_db
set vdd_run = $curplot

alter @vdd[acmag] = 0
alter @vddp[acmag] = 1
ac lin 1 1meg 1meg
let psrr_vddp_db = -20*log10(mag(v(out)/v(vddp)))
print psrr_vddp_db

let psrr_db = {$vdd_run}.psrr_vdd_db
if psrr_vddp_db < psrr_db
  let psrr_db = psrr_vddp_db
end
print psrr_db
.endc
.end
