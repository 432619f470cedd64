power array sense ratio, main and sense drains held at one voltage

* The gate drive of every array is swept together from 0 to vdd in steps of
* 2 %. Each array's ratio is read from the sweep where its current crosses load
* times its rating, interpolated on the logarithm of the current. One sweep
* costs less than a second one with a further operating point, whose matrix
* ordering alone took 20 to 35 s on the extracted arrays.
.param vdd=3.3 load=0.02 vd={vdd/2}

* design ratio and rating of every power array, as drawn
.param ratio_p100=100 rating_p100=100m
.param ratio_pmin=1 rating_pmin=0.04m
.param ratio_n100=100 rating_n100=100m
.param ratio_nmin=1 rating_nmin=0.1m

Vdrive drive 0 0
Bvdd vdd 0 V = vdd

* PMOS arrays: source and ring at vdd, cascode gate at 0
Vs_p s_p 0 {vdd}
Vd_p100 d_p100 0 {vd}
Vsd_p100 sd_p100 0 {vd}
Vo_p100 m_p100 s_p 0
Eg_p100 g_p100 m_p100 drive 0 {-vdd}
Xp100 d_p100 g_p100 0 s_p s_p x_p100 sd_p100 sx_p100 phv_array_100ma
Bt_p100 t_p100 0 V = load*rating_p100
Bk_p100 k_p100 0 V = ratio_p100

Vd_pmin d_pmin 0 {vd}
Vsd_pmin sd_pmin 0 {vd}
Vo_pmin m_pmin s_p 0
Eg_pmin g_pmin m_pmin drive 0 {-vdd}
Xpmin d_pmin g_pmin 0 s_p s_p x_pmin sd_pmin sx_pmin phv_array_min
Bt_pmin t_pmin 0 V = load*rating_pmin
Bk_pmin k_pmin 0 V = ratio_pmin

* NMOS arrays: source and ring at 0, cascode gate at vdd
Vgc_n gc_n 0 {vdd}
Vd_n100 d_n100 0 {vd}
Vsd_n100 sd_n100 0 {vd}
Vo_n100 m_n100 0 0
Eg_n100 g_n100 m_n100 drive 0 {vdd}
Xn100 d_n100 g_n100 gc_n 0 0 x_n100 sd_n100 sx_n100 nhv_array_100ma
Bt_n100 t_n100 0 V = load*rating_n100
Bk_n100 k_n100 0 V = ratio_n100

Vd_nmin d_nmin 0 {vd}
Vsd_nmin sd_nmin 0 {vd}
Vo_nmin m_nmin 0 0
Eg_nmin g_nmin m_nmin drive 0 {vdd}
Xnmin d_nmin g_nmin gc_n 0 0 x_nmin sd_nmin sx_nmin nhv_array_min
Bt_nmin t_nmin 0 V = load*rating_nmin
Bk_nmin k_nmin 0 V = ratio_nmin

.control
dc Vdrive 0 1 0.02
let worst = 0
let missing = 0
foreach array p100 pmin n100 nmin
  let current_$array = ln(abs(i(Vd_$array)) + 1e-18)
  let deviation_$array = 100 * (v(k_$array) * i(Vsd_$array) / i(Vd_$array) - 1)
  let target = ln(v(t_$array)[0])
  * a failed measure leaves the sentinel in place, and no figure is printed
  let found = 1e9
  meas dc ratio_dev_pct_$array find deviation_$array when current_$array=$&target
  let found = ratio_dev_pct_$array
  if found > 1e8
    echo "array $array does not reach its current within the sweep"
    let missing = missing + 1
  end
  if abs(found) > abs(worst)
    let worst = found
  end
end
if missing = 0
  let err = abs(worst)
  echo "ratio_err_pct = $&err"
  echo "ratio_dev_pct = $&worst"
end
.endc
.end
