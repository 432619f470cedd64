linamp settling of a 10 mV step at INP, vout and iout held

* The switching-stage source is a constant current at vout/20 less iout, so
* the step sees the 20 ohm load.
.param vout=1.65 iout=0 code=16 step=0.01 tstep=50n
.csparam tstep={tstep}
.csparam step={step}

* a 100 Mohm shunt on every node (10 nA per volt), with which the operating point
* converges from gmin or source stepping at most conditions
.option rshunt=1e8

Vdd vdd 0 {vdd}
Vddp vddp 0 {vdd}
Vinp inp 0 pwl(0 {vout} {tstep} {vout} {tstep + 1n} {vout + step})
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

* dist is OUT's distance from its final value in steps. An overshoot is the peak
* of dist over one excursion above zero after the step. Excursions under 5 % of
* the step are not counted: a ring that is damped within a few cycles can leave
* a 1.8 % and a 1.0 % peak about a deeper dip (tt, 0.5 V, zero current, 2 um
* receiving diodes), which is settling, while an oscillation reaches tens of
* percent. The ratio is the second overshoot over the first, 0 when there are
* fewer than two. The settling time runs from the step to the last point at
* which dist is 1 % or more from zero.
.control
* transient operating point in 10 ns steps when the others fail; 100 ns failed at -40 C
optran 1 1 1 10n 20u 0
tran 0.2n 2u 0 0.5n
let points = length(time)
let final = v(out)[points - 1]
let dist = (v(out) - final)/step
let first = 0
let second = 0
let lobe = 0
let peak = 0
let above = 0
let settle = 0
let index = 0
while index < points
  if time[index] > tstep
    if dist[index] > 0
      let above = 1
      if dist[index] > peak
        let peak = dist[index]
      end
    else
      if above = 1
        if peak >= 0.05
          if lobe = 0
            let first = peak
          end
          if lobe = 1
            let second = peak
          end
          let lobe = lobe + 1
        end
      end
      let above = 0
      let peak = 0
    end
    if abs(dist[index]) >= 0.01
      let settle = time[index] - tstep
    end
  end
  let index = index + 1
end
let ratio = 0
if first > 0
  let ratio = second/first
end
let overshoot_pct = 100*first
let settle_ns = settle*1e9
print ratio overshoot_pct settle_ns
.endc
.end
