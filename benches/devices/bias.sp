HV NMOS and PMOS at one drain current, drain held at one voltage

.csparam bias={bias}

Vdn dn 0 {vds}
Vgn gn 0 dc 0 ac 1
Xn dn gn 0 0 sg13_hv_nmos w={width} l={length_n} ng={fingers}

* PMOS source and bulk at vdd, the gate source gives VSG
Vdd vdd 0 {vdd}
Vdp dp 0 {vdd-vds}
Vgp vdd gp dc 0 ac 1
Xp dp gp vdd vdd sg13_hv_pmos w={width} l={length_p} ng={fingers}

.control
dc Vgn 0 3.3 1m
let excess_n = -i(Vdn) - bias
meas dc vgs_n find v(gn) when excess_n=0
alter Vgn dc = $&vgs_n

dc Vgp 0 3.3 1m
let excess_p = i(Vdp) - bias
let source_gate = v(vdd) - v(gp)
meas dc vgs_p find source_gate when excess_p=0
alter Vgp dc = $&vgs_p

op
let id_n = -i(Vdn)
let id_p = i(Vdp)
print id_n id_p

* both gate sources carry 1 V of AC, drains, sources and bulks are AC ground
ac lin 1 1meg 1meg
let gm_n = real(-i(Vdn))
let gm_p = real(i(Vdp))
let cgg_n = -imag(i(Vgn)) / (2 * pi * real(frequency))
let cgg_p = -imag(i(Vgp)) / (2 * pi * real(frequency))
print gm_n gm_p cgg_n cgg_p
.endc
.end
