cap_cmim unit array section capacitances at 1 MHz

* One section at a time has its top plate driven with 1 V at freq, while every
* other top plate and every bottom plate is held at 0 V. Its capacitance is the
* current into its bottom plate over 2 pi freq. An array's ratio is that of its
* B section to its A section, against the ratio of their unit counts; an array
* of one section has no ratio.
.csparam freq=1e6

* units of each section, as drawn
.csparam units_2x4_a=4 units_2x4_b=4
.csparam units_1to2_a=2 units_1to2_b=4

Vta_min ta_min 0 dc 0 ac 0
Vba_min ba_min 0 0
Xmin ta_min ba_min cmim_min

Vta_2p ta_2p 0 dc 0 ac 0
Vba_2p ba_2p 0 0
X2p ta_2p ba_2p cmim_2p

Vta_2x4 ta_2x4 0 dc 0 ac 0
Vba_2x4 ba_2x4 0 0
Vtb_2x4 tb_2x4 0 dc 0 ac 0
Vbb_2x4 bb_2x4 0 0
X2x4 ta_2x4 ba_2x4 tb_2x4 bb_2x4 cmim_2x4p

Vtb_1to2 tb_1to2 0 dc 0 ac 0
Vbb_1to2 bb_1to2 0 0
Vta_1to2 ta_1to2 0 dc 0 ac 0
Vba_1to2 ba_1to2 0 0
X1to2 tb_1to2 bb_1to2 ta_1to2 ba_1to2 cmim_1to2

.control
let broken = 0
foreach section a_min a_2p a_2x4 b_2x4 a_1to2 b_1to2
  alter vt$section ac = 1
  ac lin 1 $&const.freq $&const.freq
  let found = 1e15 * mag(i(vb$section)) / (2 * pi * const.freq)
  alter vt$section ac = 0
  if found > 1e-3
    echo "c_ff_$section = $&found"
    set c_$section = "$&found"
  else
    echo "cmim section $section has no capacitance"
    set c_$section = 0
    let broken = 1
  end
end

setplot const
if broken eq 0
  let dev_2x4 = 100 * (($c_b_2x4 / $c_a_2x4) / (units_2x4_b / units_2x4_a) - 1)
  let dev_1to2 = 100 * (($c_b_1to2 / $c_a_1to2) / (units_1to2_b / units_1to2_a) - 1)
  let worst = 0
  foreach array 2x4 1to2
    let found = dev_$array
    echo "ratio_dev_pct_$array = $&found"
    if abs(found) > abs(worst)
      let worst = found
    end
  end
  let magnitude = abs(worst)
  echo "ratio_err_pct = $&magnitude"
  echo "ratio_dev_pct = $&worst"
end
.endc
.end
