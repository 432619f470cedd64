HV NMOS and PMOS drain current with the gate at the rail and a small drain voltage

Vdd vdd 0 {vdd}

Vdn dn 0 {vds}
Xn dn vdd 0 0 sg13_hv_nmos w={width} l={length_n} ng={fingers}

Vdp dp 0 {vdd-vds}
Xp dp 0 vdd vdd sg13_hv_pmos w={width} l={length_p} ng={fingers}

.control
op
let id_n = -i(Vdn)
let id_p = i(Vdp)
print id_n id_p
.endc
.end
