common-centroid pair offset, drains held at one voltage

* The input difference is swept across every pair at once and each pair's
* offset is read where its drain currents cross. Tails carry 1 uA per um of
* device width, the density of the linamp input pairs at 40 uA.
.param vdd=3.3 vcm={vdd/2} vdn={vdd-0.8} vdp=0.8

* tail current of every pair, as drawn
.param tail_nmin=1.2u tail_nlin=40u
.param tail_pmin=1.2u tail_plin=40u

Vdiff diff 0 0
Bvdd vdd 0 V = vdd
Vcm cm 0 {vcm}
Ea ga cm diff 0 0.5
Eb gb cm diff 0 -0.5

* NMOS pairs: tail to ground, ring at 0
Vda_nmin da_nmin 0 {vdn}
Vdb_nmin db_nmin 0 {vdn}
Itail_nmin s_nmin 0 {tail_nmin}
Xnmin da_nmin db_nmin ga gb s_nmin 0 nhv_pair_min

Vda_nlin da_nlin 0 {vdn}
Vdb_nlin db_nlin 0 {vdn}
Itail_nlin s_nlin 0 {tail_nlin}
Xnlin da_nlin db_nlin ga gb s_nlin 0 nhv_pair_linamp

* PMOS pairs: tail from vdd, ring at vdd
Vda_pmin da_pmin 0 {vdp}
Vdb_pmin db_pmin 0 {vdp}
Itail_pmin vdd s_pmin {tail_pmin}
Xpmin da_pmin db_pmin ga gb s_pmin vdd phv_pair_min

Vda_plin da_plin 0 {vdp}
Vdb_plin db_plin 0 {vdp}
Itail_plin vdd s_plin {tail_plin}
Xplin da_plin db_plin ga gb s_plin vdd phv_pair_linamp

.control
dc Vdiff -0.2 0.2 0.001
let millivolts = 1000 * v(diff)
let worst = 0
let missing = 0
foreach pair nmin nlin pmin plin
  let balance_$pair = i(Vda_$pair) - i(Vdb_$pair)
  * a failed measure leaves the sentinel in place, and no figure is printed
  let found = 1e9
  meas dc vos_signed_mv_$pair find millivolts when balance_$pair=0
  let found = vos_signed_mv_$pair
  if found > 1e8
    echo "pair $pair has no balance within the sweep"
    let missing = missing + 1
  end
  if abs(found) > abs(worst)
    let worst = found
  end
end
if missing = 0
  let magnitude = abs(worst)
  echo "vos_mv = $&magnitude"
  echo "vos_signed_mv = $&worst"
end
.endc
.end
