linamp loop gain by Tian probe, and the follower response

* The switching-stage source is a constant current at vout/20 less iout, so
* the AC runs see the 20 ohm load alone. The OUT pin current then differs from
* iout by the offset over 20 ohm, some 0.05 mA. A source that follows OUT would
* leave OUT without DC conductance at the first Newton step, and at -40 C the
* operating point then failed.
.param vout=1.65 iout=0 code=16

* a 100 Mohm shunt on every node (10 nA per volt), with which the operating point
* converges from gmin or source stepping at most conditions
.option rshunt=1e8

Vdd vdd 0 {vdd}
Vddp vddp 0 {vdd}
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

* Tian probe in the INN wire: OUT drives the probe, which drives INN
Vprobe inn out dc 0 ac 0
Iprobe 0 out dc 0 ac 0

Xdut vdd vddp 0 inp inn out iref t4 t3 t2 t1 t0 duty imon linamp

* a start for XOVER's integrating stage, whose node gmin and source stepping
* fail to find at some -40 C conditions, and for the hold's lines and its weak
* nodes at their released levels
.nodeset v(xdut.xxover.i)=1.0 v(xdut.xxover.ki)=1.3 v(xdut.hold)=0 v(xdut.holdb)=3.3 v(xdut.xbias.h)=0 v(xdut.xbias.dl)=0 v(xdut.xdac.ss)=0

.control
* transient operating point in 10 ns steps when the others fail; 100 ns failed at -40 C
optran 1 1 1 10n 20u 0
alter @vprobe[acmag] = 1
ac dec 40 1 10g
set voltage_run = $curplot
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1 10g
set current_run = $curplot
alter @iprobe[acmag] = 0
alter @vinp[acmag] = 1
ac dec 40 1 10g

* return ratio from the two probe runs: tv with the voltage source, g the share
* of the injected current that enters INN
let tv = -{$voltage_run}.v(out)/{$voltage_run}.v(inn)
let g = -{$current_run}.i(vprobe)
let r = g*(1 + tv)
let loop = (tv - r)/(1 + r)
let loop_mag = mag(loop)
let loop_deg = cph(loop)*180/pi
meas ac ugf when loop_mag=1 fall=1
meas ac phase_deg find loop_deg at=ugf
let follower = mag(v(out)/v(inp))
let follower_rel = follower/follower[0]
meas ac f3db when follower_rel=0.70710678 fall=1

let ugf_mhz = ugf/1e6
let pm_deg = 180 + phase_deg
let f3db_mhz = f3db/1e6
let gain_db = 20*log10(loop_mag[0])
print ugf_mhz pm_deg f3db_mhz gain_db
.endc
.end
