linamp output stack at one operating point

* the script puts the kit libraries, the temperature and one .param line under
* the title: side (1 for the PMOS stack, 0 for the NMOS stack), vout, itarget
* (A), finger (finger width), length and fingers
.csparam side={side}
.csparam vdd={vdd}
.csparam itarget={itarget}

Vdd vdd 0 {vdd}
Vout out 0 dc {vout} ac 0
Vg g 0 dc {side*vdd} ac 0

* main device from the rail to x, cascode hard on from x to out
.if (side == 1)
XMP x g vdd vdd sg13_hv_pmos w={fingers*finger} l={length} ng={fingers}
XMPC out 0 x vdd sg13_hv_pmos w={fingers*finger} l={length} ng={fingers}
.else
XMN x g 0 0 sg13_hv_nmos w={fingers*finger} l={length} ng={fingers}
XMNC out vdd x 0 sg13_hv_nmos w={fingers*finger} l={length} ng={fingers}
.endif

.control
let sign = 2*side - 1

* stack current with the gate at the far rail
let gate = side*vdd - sign*vdd
alter vg dc = $&gate
op
let full_ma = 1000*sign*i(vout)
print full_ma

* |vgs| by bisection over the rail-to-rail range
set low = 0
set high = $&vdd
repeat 48
  let middle = ($low + $high)/2
  set middle = $&middle
  let gate = side*vdd - sign*middle
  alter vg dc = $&gate
  op
  if sign*i(vout) < itarget
    set low = $middle
  else
    set high = $middle
  end
  destroy all
end

op
let i_ma = 1000*sign*i(vout)
let vgs = abs(v(g) - side*vdd)
let drop_v = abs(v(x) - v(out))
print i_ma vgs drop_v

* gate drive with out held
alter @vg[acmag] = 1
ac lin 1 1k 1k
let gm_s = abs(real(i(vout)))
print gm_s
ac lin 1 1meg 1meg
let cgate_pf = 1e12*imag(-i(vg))/(2*pi*1e6)
print cgate_pf

* out drive with the gate held
alter @vg[acmag] = 0
alter @vout[acmag] = 1
ac lin 1 1k 1k
let go_s = real(-i(vout))
print go_s
ac lin 1 1meg 1meg
let cout_pf = 1e12*imag(-i(vout))/(2*pi*1e6)
print cout_pf
.endc
.end
