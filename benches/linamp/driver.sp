linamp drivers in open loop, for the hand analysis

* Runs on timpa.probe.driver_inputs' copy of the netlist, in which each
* driver's E input sits behind a source of its own and the minor loop is held
* at AC, at Q and at the integrating stage's output. 1 F holds OUT at AC
* ground, so each gate sees Cm2 as a capacitor to ground, and the
* switching-stage source is constant as in the loop bench.
.param vout=1.65 iout=0 code=16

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
Chold out 0 1
Isw 0 out dc {vout/20 - iout}

Xdut vdd vddp 0 inp out out iref t4 t3 t2 t1 t0 duty imon linamp

* each pole is where the gate's response to its driver's input falls 3 dB. The
* 1 F and 1 GH would make a transient operating point meaningless, so the
* operating point is printed for the caller to hold against vout.
.control
op
let out_v = v(out)
print out_v
alter @v.xdut.vdrivep[acmag] = 1
ac dec 40 1 10g
let drive_p = mag(v(xdut.pg)/v(xdut.ep))
let rel_p = drive_p/drive_p[0]
meas ac pole_p when rel_p=0.70710678 fall=1
let gain_p = drive_p[0]
let driver_p_khz = pole_p/1e3
print driver_p_khz gain_p
alter @v.xdut.vdrivep[acmag] = 0
alter @v.xdut.vdriven[acmag] = 1
ac dec 40 1 10g
let drive_n = mag(v(xdut.ng)/v(xdut.en))
let rel_n = drive_n/drive_n[0]
meas ac pole_n when rel_n=0.70710678 fall=1
let gain_n = drive_n[0]
let driver_n_khz = pole_n/1e3
print driver_n_khz gain_n
.endc
.end
