linamp operating point that the start-up transients end against

* The bias and loads of benches/linamp/startup.sp at their final values, with
* the switching-stage source following OUT so that the OUT pin current is
* exactly zero and the through-current is the main PMOS current. No shunt:
* gmin stepping reaches the point at tfirst from the .nodeset values, which
* keep the hold released and XOVER's integrating stage near its working level,
* and a DC sweep of the temperature carries it to the corner's, each step
* solved from the last. The script tries a degree under the corner first, a
* degree over it next and 27 C last, because at some corners and codes gmin
* stepping fails at one or two of them. ngspice's transient fallback is no DC
* solution, and the script voids a point that took it, so it is cut to 2 ns to
* fail fast.
.param code=16 tcorner=27 tfirst=26
.csparam tcorner={tcorner}
.csparam tfirst={tfirst}
.csparam tstep={tcorner - tfirst}

Vdd vdd 0 {vdd}
Vddp vddp 0 {vdd}
Vinp inp 0 1.65
Iref 0 iref 10u
Vimon imon 0 1.65
Vt4 t4 0 {1.2*floor(code/16)}
Vt3 t3 0 {1.2*(floor(code/8)-2*floor(code/16))}
Vt2 t2 0 {1.2*(floor(code/4)-2*floor(code/8))}
Vt1 t1 0 {1.2*(floor(code/2)-2*floor(code/4))}
Vt0 t0 0 {1.2*(code-2*floor(code/2))}
Rload out 0 20
Cload out 0 50p
Bsw 0 out I = max(min(v(out), {vdd} - 0.1), 0.1)/20

Xdut vdd vddp 0 inp out out iref t4 t3 t2 t1 t0 duty imon linamp

.nodeset v(xdut.xxover.i)=1.0 v(xdut.xxover.ki)=1.3 v(xdut.hold)=0 v(xdut.holdb)=3.3 v(xdut.xbias.h)=0 v(xdut.xbias.dl)=0 v(xdut.xdac.ss)=0

.control
optran 1 1 1 1n 2n 0
dc temp $&tfirst $&tcorner $&tstep
let last = length(v(out)) - 1
let op_ma = (-i(vddp)[last] - i(vimon)[last])*1000
let out_v = v(out)[last]
let inp_v = v(inp)[last]
print op_ma out_v inp_v
.endc
.end
