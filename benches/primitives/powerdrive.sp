power array drive with 0.5 V across the stack at its pins

* the main gate is driven to within 0.3 V of the far rail and the cascode gate
* to the far rail, as the linamp drivers do at full current
.param vdd=3.3 drop=0.5 swing=0.3

* rating of every power array
.param rating_p100=100m rating_n100=100m rating_pmin=0.04m rating_nmin=0.1m

* PMOS arrays: source and ring at vdd, sense drain with the main drain
Vs_p s_p 0 {vdd}
Vg_p g_p 0 {swing}
Vd_p100 d_p100 0 {vdd-drop}
Xp100 d_p100 g_p 0 s_p s_p x_p100 d_p100 sx_p100 phv_array_100ma
Bpct_p100 pct_p100 0 V = 100*i(Vd_p100)/rating_p100
Vd_pmin d_pmin 0 {vdd-drop}
Xpmin d_pmin g_p 0 s_p s_p x_pmin d_pmin sx_pmin phv_array_min
Bpct_pmin pct_pmin 0 V = 100*i(Vd_pmin)/rating_pmin

* NMOS arrays: source and ring at 0
Vg_n g_n 0 {vdd-swing}
Vgc_n gc_n 0 {vdd}
Vd_n100 d_n100 0 {drop}
Xn100 d_n100 g_n gc_n 0 0 x_n100 d_n100 sx_n100 nhv_array_100ma
Bpct_n100 pct_n100 0 V = -100*i(Vd_n100)/rating_n100
Vd_nmin d_nmin 0 {drop}
Xnmin d_nmin g_n gc_n 0 0 x_nmin d_nmin sx_nmin nhv_array_min
Bpct_nmin pct_nmin 0 V = -100*i(Vd_nmin)/rating_nmin

.control
op
let least = v(pct_p100)
foreach array n100 pmin nmin
  if v(pct_$array) < least
    let least = v(pct_$array)
  end
end
echo "i_pct = $&least"
.endc
.end
