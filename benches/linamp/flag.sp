linamp DUTY against the sign of the OUT pin current, 2 MHz sine at INP

* The switching-stage source is a constant current at the load's mean, 1.65 V
* over 20 ohm, plus shift in the sink run and less shift in the source run,
* which the amplifier takes up by sinking or sourcing on average. With OUT on
* INP the OUT pin current is positive for about 32 % and 68 % of the period. A
* source that follows OUT would leave OUT without DC conductance at the first
* Newton step. Vpin carries the OUT pin current, and INN is on the load side.
.param vout=1.65 iout=0 code=16

* a 100 Mohm shunt on every node (10 nA per volt), with which the operating point
* converges from gmin or source stepping at most conditions
.option rshunt=1e8
.param shift=30m
.csparam vdd_half={vdd/2}
.csparam source_dc={1.65/20 - shift}

Vdd vdd 0 {vdd}
Vddp vddp 0 {vdd}
Vinp inp 0 dc 1.65 sin(1.65 1.15 2meg)
Iref 0 iref 10u
Vimon imon 0 1.65
Vt4 t4 0 {1.2*floor(code/16)}
Vt3 t3 0 {1.2*(floor(code/8)-2*floor(code/16))}
Vt2 t2 0 {1.2*(floor(code/4)-2*floor(code/8))}
Vt1 t1 0 {1.2*(floor(code/2)-2*floor(code/4))}
Vt0 t0 0 {1.2*(code-2*floor(code/2))}
Rload out 0 20
Cload out 0 50p
Isw 0 out dc {1.65/20 + shift}
Vpin pin out 0

Xdut vdd vddp 0 inp out pin iref t4 t3 t2 t1 t0 duty imon linamp

* a start for XOVER's integrating stage, whose node gmin and source stepping
* fail to find at some -40 C conditions, and for the hold's lines and its weak
* nodes at their released levels
.nodeset v(xdut.xxover.i)=1.0 v(xdut.xxover.ki)=1.3 v(xdut.hold)=0 v(xdut.holdb)=3.3 v(xdut.xbias.h)=0 v(xdut.xbias.dl)=0 v(xdut.xdac.ss)=0

* Each run settles for 0.5 us and is then kept for two periods, which linearize
* puts on a 0.1 ns grid. The share of grid points at which DUTY is above VDD/2
* is held against the share at which the OUT pin current is above zero. The
* figure is the larger of the two runs' differences. A DUTY edge that takes
* less than one 1 ns step is placed at the middle of its step, so the figure
* can be off by up to 0.2 % for the four edges.
.control
* transient operating point in 10 ns steps when the others fail; 100 ns failed at -40 C
optran 1 1 1 10n 20u 0
tran 0.1n 1.5u 0.5u 1n
linearize v(duty) i(vpin)
let sink_flag_pct = 100*mean(v(duty) gt vdd_half)
let sink_current_pct = 100*mean(i(vpin) gt 0)
let sink_err_pct = abs(sink_flag_pct - sink_current_pct)
print sink_flag_pct sink_current_pct sink_err_pct
set sink_run = $curplot

alter @isw[dc] = source_dc
tran 0.1n 1.5u 0.5u 1n
linearize v(duty) i(vpin)
let source_flag_pct = 100*mean(v(duty) gt vdd_half)
let source_current_pct = 100*mean(i(vpin) gt 0)
let source_err_pct = abs(source_flag_pct - source_current_pct)
print source_flag_pct source_current_pct source_err_pct

let duty_err_pct = {$sink_run}.sink_err_pct
if source_err_pct > duty_err_pct
  let duty_err_pct = source_err_pct
end
print duty_err_pct
.endc
.end
