cascode mirror ratio, output held at 1.65 V

* Each mirror takes its nominal input current, with its cascode gate held vcas
* beyond IN.
.param vdd=3.3 vout=1.65 vcas=0.5

* design ratio and input current of every mirror, as drawn
.param ratio_nmin=2 iin_nmin=5u
.param ratio_n11=1 iin_n11=10u
.param ratio_n14=4 iin_n14=10u
.param ratio_pmin=2 iin_pmin=5u
.param ratio_p11=1 iin_p11=10u
.param ratio_p14=4 iin_p14=10u

Bvdd vdd 0 V = vdd

* NMOS mirrors: source and ring at 0, input current from vdd
Iin_nmin vdd in_nmin {iin_nmin}
Bcas_nmin cas_nmin 0 V = v(in_nmin) + {vcas}
Vo_nmin o_nmin 0 {vout}
Xnmin in_nmin o_nmin cas_nmin 0 0 nhv_mirror_min
Bk_nmin k_nmin 0 V = -i(Vo_nmin) / (ratio_nmin * iin_nmin)

Iin_n11 vdd in_n11 {iin_n11}
Bcas_n11 cas_n11 0 V = v(in_n11) + {vcas}
Vo_n11 o_n11 0 {vout}
Xn11 in_n11 o_n11 cas_n11 0 0 nhv_mirror_1to1
Bk_n11 k_n11 0 V = -i(Vo_n11) / (ratio_n11 * iin_n11)

Iin_n14 vdd in_n14 {iin_n14}
Bcas_n14 cas_n14 0 V = v(in_n14) + {vcas}
Vo_n14 o_n14 0 {vout}
Xn14 in_n14 o_n14 cas_n14 0 0 nhv_mirror_1to4
Bk_n14 k_n14 0 V = -i(Vo_n14) / (ratio_n14 * iin_n14)

* PMOS mirrors: source and ring at vdd, input current to ground
Iin_pmin in_pmin 0 {iin_pmin}
Bcas_pmin cas_pmin 0 V = v(in_pmin) - {vcas}
Vo_pmin o_pmin 0 {vout}
Xpmin in_pmin o_pmin cas_pmin vdd vdd phv_mirror_min
Bk_pmin k_pmin 0 V = i(Vo_pmin) / (ratio_pmin * iin_pmin)

Iin_p11 in_p11 0 {iin_p11}
Bcas_p11 cas_p11 0 V = v(in_p11) - {vcas}
Vo_p11 o_p11 0 {vout}
Xp11 in_p11 o_p11 cas_p11 vdd vdd phv_mirror_1to1
Bk_p11 k_p11 0 V = i(Vo_p11) / (ratio_p11 * iin_p11)

Iin_p14 in_p14 0 {iin_p14}
Bcas_p14 cas_p14 0 V = v(in_p14) - {vcas}
Vo_p14 o_p14 0 {vout}
Xp14 in_p14 o_p14 cas_p14 vdd vdd phv_mirror_1to4
Bk_p14 k_p14 0 V = i(Vo_p14) / (ratio_p14 * iin_p14)

.control
op
let worst = 0
foreach mirror nmin n11 n14 pmin p11 p14
  let found = 100 * (v(k_$mirror) - 1)
  echo "ratio_dev_pct_$mirror = $&found"
  if abs(found) > abs(worst)
    let worst = found
  end
end
let magnitude = abs(worst)
echo "ratio_err_pct = $&magnitude"
echo "ratio_dev_pct = $&worst"
.endc
.end
