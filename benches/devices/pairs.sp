Pairs of diode-connected HV devices at one current, for threshold mismatch

* every device draws its own sample from the mismatch library, so each pair
* gives one sample of the offset, read as the difference of its two VGS.
.csparam pairs={pairs}

Vdd vdd 0 {vdd}

.subckt npair a b
Ia 0 a {current}
Xa a a 0 0 sg13_hv_nmos w={pair_width} l={pair_length} ng={pair_fingers}
Ib 0 b {current}
Xb b b 0 0 sg13_hv_nmos w={pair_width} l={pair_length} ng={pair_fingers}
.ends

.subckt ppair a b vdd
Ia a 0 {current}
Xa a a vdd vdd sg13_hv_pmos w={pair_width} l={pair_length} ng={pair_fingers}
Ib b 0 {current}
Xb b b vdd vdd sg13_hv_pmos w={pair_width} l={pair_length} ng={pair_fingers}
.ends

Xn1 na1 nb1 npair
Xn2 na2 nb2 npair
Xn3 na3 nb3 npair
Xn4 na4 nb4 npair
Xn5 na5 nb5 npair
Xn6 na6 nb6 npair
Xn7 na7 nb7 npair
Xn8 na8 nb8 npair
Xn9 na9 nb9 npair
Xn10 na10 nb10 npair
Xn11 na11 nb11 npair
Xn12 na12 nb12 npair
Xn13 na13 nb13 npair
Xn14 na14 nb14 npair
Xn15 na15 nb15 npair
Xn16 na16 nb16 npair
Xn17 na17 nb17 npair
Xn18 na18 nb18 npair
Xn19 na19 nb19 npair
Xn20 na20 nb20 npair
Xn21 na21 nb21 npair
Xn22 na22 nb22 npair
Xn23 na23 nb23 npair
Xn24 na24 nb24 npair
Xn25 na25 nb25 npair
Xn26 na26 nb26 npair
Xn27 na27 nb27 npair
Xn28 na28 nb28 npair
Xn29 na29 nb29 npair
Xn30 na30 nb30 npair
Xn31 na31 nb31 npair
Xn32 na32 nb32 npair
Xn33 na33 nb33 npair
Xn34 na34 nb34 npair
Xn35 na35 nb35 npair
Xn36 na36 nb36 npair
Xn37 na37 nb37 npair
Xn38 na38 nb38 npair
Xn39 na39 nb39 npair
Xn40 na40 nb40 npair

Xp1 pa1 pb1 vdd ppair
Xp2 pa2 pb2 vdd ppair
Xp3 pa3 pb3 vdd ppair
Xp4 pa4 pb4 vdd ppair
Xp5 pa5 pb5 vdd ppair
Xp6 pa6 pb6 vdd ppair
Xp7 pa7 pb7 vdd ppair
Xp8 pa8 pb8 vdd ppair
Xp9 pa9 pb9 vdd ppair
Xp10 pa10 pb10 vdd ppair
Xp11 pa11 pb11 vdd ppair
Xp12 pa12 pb12 vdd ppair
Xp13 pa13 pb13 vdd ppair
Xp14 pa14 pb14 vdd ppair
Xp15 pa15 pb15 vdd ppair
Xp16 pa16 pb16 vdd ppair
Xp17 pa17 pb17 vdd ppair
Xp18 pa18 pb18 vdd ppair
Xp19 pa19 pb19 vdd ppair
Xp20 pa20 pb20 vdd ppair
Xp21 pa21 pb21 vdd ppair
Xp22 pa22 pb22 vdd ppair
Xp23 pa23 pb23 vdd ppair
Xp24 pa24 pb24 vdd ppair
Xp25 pa25 pb25 vdd ppair
Xp26 pa26 pb26 vdd ppair
Xp27 pa27 pb27 vdd ppair
Xp28 pa28 pb28 vdd ppair
Xp29 pa29 pb29 vdd ppair
Xp30 pa30 pb30 vdd ppair
Xp31 pa31 pb31 vdd ppair
Xp32 pa32 pb32 vdd ppair
Xp33 pa33 pb33 vdd ppair
Xp34 pa34 pb34 vdd ppair
Xp35 pa35 pb35 vdd ppair
Xp36 pa36 pb36 vdd ppair
Xp37 pa37 pb37 vdd ppair
Xp38 pa38 pb38 vdd ppair
Xp39 pa39 pb39 vdd ppair
Xp40 pa40 pb40 vdd ppair

.control
op
let k = 1
while k <= pairs
  let offset_n$&k = v(na$&k) - v(nb$&k)
  let offset_p$&k = v(pb$&k) - v(pa$&k)
  print offset_n$&k offset_p$&k
  let k = k + 1
end
.endc
.end
