linamp sense regulator kicked at its pass gate, with its loop gain by Tian probe

* regulator.py moves one regulator's pair and load from the pass gate's net to
* REG in a copy of the netlist and puts the probe between the two: Vsense from
* REG to the gate, Isense into REG. Every other loop stays closed. The kick is a
* current pulse into REG, which is the gate's node in the transient. The
* switching-stage source is a constant vout/20, so the OUT pin current is the
* offset over 20 ohm.
.param vout=1.65 code=16 kick=0.2u tkick=20n tend=2u
.csparam tkick={tkick}
.csparam tend={tend}
.csparam vout={vout}

* no shunt: the operating point comes from gmin or source stepping, and the
* script refuses one from the transient fallback. The trapezoidal rule, unlike
* the Gear method of the other benches, does not damp a ring.
.option method=trap

Vdd vdd 0 {vdd}
Vddp vddp 0 {vdd}
Vinp inp 0 {vout}
Iref 0 iref 10u
Vimon imon 0 1.65
Vt4 s4 0 {1.2*floor(code/16)}
Vt3 s3 0 {1.2*(floor(code/8)-2*floor(code/16))}
Vt2 s2 0 {1.2*(floor(code/4)-2*floor(code/8))}
Vt1 s1 0 {1.2*(floor(code/2)-2*floor(code/4))}
Vt0 s0 0 {1.2*(code-2*floor(code/2))}
Rt4 s4 t4 1k
Rt3 s3 t3 1k
Rt2 s2 t2 1k
Rt1 s1 t1 1k
Rt0 s0 t0 1k
Cduty duty 0 1p
Rload out 0 20
Cload out 0 50p
Isw 0 out dc {vout/20}
Ikick 0 xdut.xsense.reg dc 0 pulse(0 {kick} {tkick} 0.1n 0.1n 2n 1)

Xdut vdd vddp 0 inp out out iref t4 t3 t2 t1 t0 duty imon linamp

* a start for XOVER's integrating stage and the hold's nodes at their released
* levels, as in the other benches
.nodeset v(xdut.xxover.i)=1.0 v(xdut.xxover.ki)=1.3 v(xdut.hold)=0 v(xdut.holdb)=3.3 v(xdut.xbias.h)=0 v(xdut.xbias.dl)=0 v(xdut.xdac.ss)=0

.control
* the transient fallback is cut to 2 ns so that it fails fast; a point that
* took it is void
optran 1 1 1 1n 2n 0
op
let ip_ma = (-i(vddp) - i(vimon))*1000
let iout_ma = (v(out)/20 - vout/20)*1000
let out_v = v(out)
let inp_v = v(inp)
print ip_ma iout_ma out_v inp_v

alter @v.xdut.xsense.vsense[acmag] = 1
ac dec 40 1 10g
* the gate sits 1 V (AC) above REG in this run
let tv = -v(xdut.xsense.reg)/(v(xdut.xsense.reg) + 1)
set voltage_run = $curplot
alter @v.xdut.xsense.vsense[acmag] = 0
alter @i.xdut.xsense.isense[acmag] = 1
ac dec 40 1 10g

* return ratio as in the loop bench, with REG for OUT and the gate for INN
let tv = {$voltage_run}.tv
let g = -i(v.xdut.xsense.vsense)
let r = g*(1 + tv)
let loop = (tv - r)/(1 + r)
let loop_mag = mag(loop)
let loop_deg = cph(loop)*180/pi
let gain = loop_mag[0]
let dc_deg = loop_deg[0]
print gain dc_deg

* at the ends of the output range a sense cascode in saturation holds SX near X
* by itself, and the loop gain can stay under 1 at every frequency; then there is
* no crossing and no margin to print
let peak = vecmax(loop_mag)
print peak
if peak > 1
  meas ac ugf when loop_mag=1 fall=1
  meas ac phase_deg find loop_deg at=ugf
  let ugf_mhz = ugf/1e6
  let pm_deg = 180 + phase_deg
  print ugf_mhz pm_deg
end

* the ring at the gate: peak to peak over the 0.5 us from the kick, and over the
* last 0.5 us of the run
tran 0.1n $&tend 0 0.1n
let early_end = tkick + 0.5u
let late_start = tend - 0.5u
meas tran early pp v(xdut.xsense.reg) from=$&tkick to=$&early_end
meas tran late pp v(xdut.xsense.reg) from=$&late_start to=$&tend
let early_mv = early*1000
let late_mv = late*1000
let ring_ratio = late/early
print early_mv late_mv ring_ratio
.endc
.end
