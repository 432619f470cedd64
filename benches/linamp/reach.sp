linamp trim reach: crossover current at codes 0 and 31 in one mismatch sample

* Both codes run in one sample. A code whose operating point is not settled
* (a negative current, or OUT more than 20 mV from INP) is reached again by a
* DC sweep of the code from 16 in steps of 4 or 5, each solved from the last:
* at tt, -40 C a cold operating point at code 0 once fell to ngspice's
* transient fallback, which returned a state still settling. The figure is the smaller
* margin, in this sample's own code steps, of code 0 under 2 mA and code 31
* over it.
.param vout=1.65 iout=0 code=16

* a 100 Mohm shunt on every node (10 nA per volt), with which the operating point
* converges from gmin or source stepping at most conditions
.option rshunt=1e8

Vdd vdd 0 {vdd}
Vddp vddp 0 {vdd}
Vinp inp 0 {vout}
Iref 0 iref 10u
Vimon imon 0 1.65
Vcode code 0 {code}
Bt4 t4 0 V = 1.2*floor(v(code)/16 + 1e-3)
Bt3 t3 0 V = 1.2*(floor(v(code)/8 + 1e-3) - 2*floor(v(code)/16 + 1e-3))
Bt2 t2 0 V = 1.2*(floor(v(code)/4 + 1e-3) - 2*floor(v(code)/8 + 1e-3))
Bt1 t1 0 V = 1.2*(floor(v(code)/2 + 1e-3) - 2*floor(v(code)/4 + 1e-3))
Bt0 t0 0 V = 1.2*(floor(v(code) + 1e-3) - 2*floor(v(code)/2 + 1e-3))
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
optran 1 1 1 10n 20u 0
alterparam code=0
reset
op
let low_ma = (-i(vddp) - i(vimon))*1000
let settled = (low_ma gt 0)*(abs(v(out) - v(inp)) lt 0.02)
if settled eq 0
  dc vcode 16 0 -4
  let down_ma = (-i(vddp) - i(vimon))*1000
  let low_ma = down_ma[4]
end
set low_run = $curplot
alterparam code=31
reset
op
let high_ma = (-i(vddp) - i(vimon))*1000
let settled = (high_ma gt 0)*(abs(v(out) - v(inp)) lt 0.02)
if settled eq 0
  dc vcode 16 31 5
  let up_ma = (-i(vddp) - i(vimon))*1000
  let high_ma = up_ma[3]
end
let low_ma = {$low_run}.low_ma
let step_ma = (high_ma - low_ma)/31
let low_steps = (2 - low_ma)/step_ma
let high_steps = (high_ma - 2)/step_ma
let smaller = low_steps*(low_steps le high_steps) + high_steps*(low_steps gt high_steps)
* a negative current, or code 31 under code 0, is no operating point of a
* working stage, and reads as -1
let valid = (low_ma gt 0)*(high_ma gt low_ma)
let reach_steps = valid*smaller - (1 - valid)
print low_ma high_ma step_ma low_steps high_steps reach_steps
.endc
.end
