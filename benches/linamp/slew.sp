linamp slew rate of a 0.5 V to 2.8 V step at INP and back

* The switching-stage source is a constant current at the load's mean over the
* step, 1.65 V over 20 ohm, as in the flag bench.
.param vout=1.65 iout=0 code=16

* a 100 Mohm shunt on every node (10 nA per volt), with which the operating point
* converges from gmin or source stepping at most conditions
.option rshunt=1e8

Vdd vdd 0 {vdd}
Vddp vddp 0 {vdd}
Vinp inp 0 pwl(0 0.5 200n 0.5 201n 2.8 700n 2.8 701n 0.5)
Iref 0 iref 10u
Vimon imon 0 1.65
Vt4 t4 0 {1.2*floor(code/16)}
Vt3 t3 0 {1.2*(floor(code/8)-2*floor(code/16))}
Vt2 t2 0 {1.2*(floor(code/4)-2*floor(code/8))}
Vt1 t1 0 {1.2*(floor(code/2)-2*floor(code/4))}
Vt0 t0 0 {1.2*(code-2*floor(code/2))}
Rload out 0 20
Cload out 0 50p
Isw 0 out dc {1.65/20}

Xdut vdd vddp 0 inp out out iref t4 t3 t2 t1 t0 duty imon linamp

* a start for XOVER's integrating stage, whose node gmin and source stepping
* fail to find at some -40 C conditions, and for the hold's lines and its weak
* nodes at their released levels
.nodeset v(xdut.xxover.i)=1.0 v(xdut.xxover.ki)=1.3 v(xdut.hold)=0 v(xdut.holdb)=3.3 v(xdut.xbias.h)=0 v(xdut.xbias.dl)=0 v(xdut.xdac.ss)=0

* each edge from 20 % to 80 % of the 2.3 V step (0.96 V and 2.34 V) on OUT,
* found after its own INP edge
.control
* transient operating point in 10 ns steps when the others fail; 100 ns failed at -40 C
optran 1 1 1 10n 20u 0
tran 0.1n 1.2u 0 0.5n
meas tran rise_start when v(out)=0.96 rise=1 td=200n
meas tran rise_end when v(out)=2.34 rise=1 td=200n
meas tran fall_start when v(out)=2.34 fall=1 td=700n
meas tran fall_end when v(out)=0.96 fall=1 td=700n
let rise_v_per_us = 1.38/(rise_end - rise_start)/1e6
let fall_v_per_us = 1.38/(fall_end - fall_start)/1e6
let sr_v_per_us = rise_v_per_us
if fall_v_per_us < sr_v_per_us
  let sr_v_per_us = fall_v_per_us
end
print rise_v_per_us fall_v_per_us sr_v_per_us
.endc
.end
