rppd unit array section ratios at 0.1 V

* Every section has vsec across it, from P to M, with M and the ring at 0, and
* its resistance is vsec over its current. An array's ratio is that of its A
* section to its B section, against the ratio of their unit counts.
.param vsec=0.1

* units of each section, as drawn
.param units_min_a=2 units_min_b=1
.param units_14_a=1 units_14_b=4

Vmin_a pa_min 0 {vsec}
Vmin_b pb_min 0 {vsec}
Xmin pa_min 0 pb_min 0 0 rppd_min
Bra_min ra_min 0 V = -vsec / i(Vmin_a)
Brb_min rb_min 0 V = -vsec / i(Vmin_b)
Bk_min k_min 0 V = (v(ra_min) / v(rb_min)) / (units_min_a / units_min_b)

V14_b pb_14 0 {vsec}
V14_a pa_14 0 {vsec}
X14 pb_14 0 pa_14 0 0 rppd_1to4
Bra_14 ra_14 0 V = -vsec / i(V14_a)
Brb_14 rb_14 0 V = -vsec / i(V14_b)
Bk_14 k_14 0 V = (v(ra_14) / v(rb_14)) / (units_14_a / units_14_b)

.control
op
let worst = 0
let broken = 0
foreach array min 14
  let first = v(ra_$array)
  let second = v(rb_$array)
  if (first > 0) & (first < 1e12) & (second > 0) & (second < 1e12)
    echo "r_ohm_a_$array = $&first"
    echo "r_ohm_b_$array = $&second"
    let found = 100 * (v(k_$array) - 1)
    echo "ratio_dev_pct_$array = $&found"
    if abs(found) > abs(worst)
      let worst = found
    end
  else
    echo "rppd array $array has a section that carries no current"
    let broken = 1
  end
end
if broken eq 0
  let magnitude = abs(worst)
  echo "ratio_err_pct = $&magnitude"
  echo "ratio_dev_pct = $&worst"
end
.endc
.end
