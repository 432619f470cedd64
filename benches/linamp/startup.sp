linamp start-up and restart transients

* start 1: VDD and VDDP ramp from 0 to 3.3 V in 10 us with IREF rising with
* them. start 2: the same with IREF arriving 1 us after the supplies.
* start 3: as start 2, with both gates forced on for 200 ns once the supplies
* are up and before IREF arrives. start 4: the same from the node voltages of a
* state with both output devices past XOVER's clip and the integrating stage
* wound up. starts 5 and 6: as start 2, and at 30 us, long after the release,
* the gates of start 3 or the state of start 4 are forced for 200 ns.
* IREF comes from a PMOS mirror, as from the chip's bias generator, so it
* cannot raise its pin above VDD. The switching-stage source carries VDDP/40,
* 82.5 mA at 3.3 V, so OUT sits at 1.65 V with both output devices off.
.param code=16 start=1 tramp=10u tlate=1u
.param high={(start > 3.5 && start < 4.5) || start > 5.5 ? 1 : 0}
.param ton={start < 1.5 ? 1p : tramp + tlate}
.param tfull={start < 1.5 ? tramp : ton + 100n}
.param tforce={start > 4.5 ? 30u : tramp} tstop={start > 4.5 ? 60u : 40u}
.csparam tstop={tstop}

* no shunt, and no DC solution: every node starts at 0 V. The tighter reltol is
* the setting with which the release at ff, -40 C runs through; at the default
* the time step collapsed there.
.option reltol=1e-4

Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Vddp vddp 0 pwl(0 0 {tramp} {vdd})
Vinp inp 0 1.65
Vimon imon 0 pwl(0 0 {tramp} 1.65)
Ibias gref 0 pwl(0 0 {ton} 0 {tfull} 10u)
Xsource1 gref gref vdd vdd sg13_hv_pmos w=10u l=4u ng=1
Xsource2 iref gref vdd vdd sg13_hv_pmos w=10u l=4u ng=1
Vt4 t4 0 {1.2*floor(code/16)}
Vt3 t3 0 {1.2*(floor(code/8)-2*floor(code/16))}
Vt2 t2 0 {1.2*(floor(code/4)-2*floor(code/8))}
Vt1 t1 0 {1.2*(floor(code/2)-2*floor(code/4))}
Vt0 t0 0 {1.2*(code-2*floor(code/2))}
Rload out 0 20
Cload out 0 50p
Bsw 0 out I = v(vddp)/40
Vo pin out 0

Xdut vdd vddp 0 inp out pin iref t4 t3 t2 t1 t0 duty imon linamp

* forcing: both gates on, or the high state with E at VREF, each node pulled
* through 1 kohm for 200 ns. The conductance ramps in and out over 10 ns, and
* is zero at every other time.
.param forced={start > 2.5 ? 1 : 0}
Vforce force 0 pwl(0 0 {tforce} 0 {tforce + 10n} {forced} {tforce + 200n} {forced} {tforce + 210n} 0)
Bpg xdut.pg 0 I = v(force)*(v(xdut.pg) - {2.2*high})/1k
Bng xdut.ng 0 I = v(force)*(v(xdut.ng) - {high > 0.5 ? 1.1 : vdd})/1k
Bi xdut.xxover.i 0 I = {high}*v(force)*(v(xdut.xxover.i) - {vdd})/1k
Be xdut.e 0 I = {high}*v(force)*(v(xdut.e) - 1.65)/1k

* the through-current is the smaller of the main PMOS current (VDDP less IMON)
* and the main NMOS current (that less the OUT pin current). The release is the
* last fall of HOLD through VDD/2, and the peak is taken from there to the end.
.control
tran 10n $&tstop uic
let ip = -i(vddp) - i(vimon)
let in = ip - i(vo)
let through = 1000*(ip*(ip le in) + in*(ip gt in))
let released = v(xdut.hold) - v(vdd)/2
meas tran release when released=0 fall=last
meas tran peak max through from=release to=$&tstop
meas tran end find through at=$&tstop
let peak_ma = peak
let end_ma = end
let release_us = release*1e6
print end_ma peak_ma release_us
.endc
.end
