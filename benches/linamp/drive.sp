linamp sourced and sunk current within 50 mV of the zero-current output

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

* Each sweep starts at iout = 0 and reports the current, interpolated, at which
* OUT first moves 50 mV from there; a sweep that never moves reports 150 mA.
* The move at 100 mA is printed beside it, in mV.
.control
* transient operating point in 10 ns steps when the others fail; 100 ns failed at -40 C
optran 1 1 1 10n 20u 0
dc viout 0 0.15 0.001
let moved = abs(v(out) - v(out)[0])
let drive = 150
let index = 1
let points = length(moved)
while index < points
  if moved[index] > 0.05
    if drive = 150
      let drive = 1000*(v(ictl)[index - 1] + (0.05 - moved[index - 1])/(moved[index] - moved[index - 1])*(v(ictl)[index] - v(ictl)[index - 1]))
    end
  end
  let index = index + 1
end
let isource_ma = abs(drive)
let source_move_mv = 1000*moved[100]
print isource_ma source_move_mv

dc viout 0 -0.15 -0.001
let moved = abs(v(out) - v(out)[0])
let drive = 150
let index = 1
let points = length(moved)
while index < points
  if moved[index] > 0.05
    if drive = 150
      let drive = 1000*(v(ictl)[index - 1] + (0.05 - moved[index - 1])/(moved[index] - moved[index - 1])*(v(ictl)[index] - v(ictl)[index - 1]))
    end
  end
  let index = index + 1
end
let isink_ma = abs(drive)
let sink_move_mv = 1000*moved[100]
print isink_ma sink_move_mv
.endc
.end
