swing: headroom of ota_fc's main devices with the differential output held at -0.4, 0 and +0.4 V, schematic only
* An ideal bench loop drives the inputs so that voutp - voutn sits at the target, and the bounded
* common-mode amplifier of the OTA benches holds the output common mode at vcm through cmfb. At +0.4 V
* voutp stands at 0.8 V, the upper end of the swing. cmfb - vbsink is the output common-mode error
* that the switched CMFB would leave, because it refreshes its Cr to vbsink - vcm.
.param vcm = 0.6 vcmi = 0.75 ibias = 20u

Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm}
Vcmi vcmi 0 {vcmi}
Ibias vdd ibias {ibias}
Vtarget target 0 0

Xbias ibias vbfold vbfoldc vbcasc vbsink vrefn vrefp vdd vss ota_bias
Xota vinp vinn voutp voutn cmfb ibias vbfold vbfoldc vbcasc vbsink vrefn vrefp vdd vss ota_fc

* differential loop around vcmi
Bfeedp vinp 0 v = v(vcmi) - (v(voutp) - v(voutn) - v(target)) / 2
Bfeedn vinn 0 v = v(vcmi) + (v(voutp) - v(voutn) - v(target)) / 2

* common-mode amplifier and starting point, as in the booster bench
Ecm cmerr 0 value = {max(-0.5, min(v(vdd) + 0.5, 1000 * ((v(voutp) + v(voutn)) / 2 - v(vcm))))}
Rcm cmerr cmfb 1g
.nodeset v(cmfb)=0.3 v(voutp)={vcm} v(voutn)={vcm}

.control
let target_neg = -0.4
let target_mid = 0
let target_pos = 0.4
* Vectors that outlive one operating point are made here, in the constant plot, which every later
* plot also reads.
let wrong = 0
let least_all = 1e6
let counted_all = 0

* Every target's operating point is checked before any figure is printed, so a wrong one at any
* target leaves the run without figures. The output must also reach its target, since the figures
* are named by it.
foreach side neg mid pos
  let target = target_{$side}
  alter vtarget dc = $&target
  op
  let output_cm = (v(voutp) + v(voutn)) / 2
  let input_cm = (v(vinp) + v(vinn)) / 2
  let input_cm_error = input_cm - v(vcmi)
  let output_diff = v(voutp) - v(voutn)
  let output_diff_error = output_diff - target
  echo "output_cm_v_{$side} = $&output_cm"
  echo "input_cm_v_{$side} = $&input_cm"
  echo "output_diff_v_{$side} = $&output_diff"
  if output_cm < 0.4 | output_cm > 0.8
    echo "wrong operating point: output common mode $&output_cm V is outside 0.4 to 0.8 V"
    let wrong = 1
  end
  if abs(input_cm_error) > 0.02
    echo "wrong operating point: input common mode $&input_cm V is more than 20 mV from vcmi"
    let wrong = 1
  end
  if abs(output_diff_error) > 0.01
    echo "wrong operating point: differential output $&output_diff V is more than 10 mV from $&target V"
    let wrong = 1
  end
end

if wrong = 0
  * Headroom as vds over vdss. PSP gives a PMOS device's vds and vdss as magnitudes, and abs() keeps
  * the same lines right either way. A ratio whose probe fails is left empty and not counted, and a
  * least that misses one is then not printed. The least covers ota_fc's devices other than M1.
  foreach side neg mid pos
    let target = target_{$side}
    alter vtarget dc = $&target
    op
    let least = 1e6
    let counted = 0

    * M1 is the lower device of the tail's self-cascode, whose two gates share vbtail, so it works
    * below saturation by design (about 0.7 at tt and 27 C). It is printed and kept out of the least.
    unlet ratio
    let ratio = abs(@n.xota.xm1.nsg13_lv_nmos[vds]) / abs(@n.xota.xm1.nsg13_lv_nmos[vdss])
    echo "swing_m1_vds_over_vdsat_{$side} = $&ratio"

    foreach device m2 m3 m4 m9 m10 m11 m12 m13 m14
      unlet ratio
      let ratio = abs(@n.xota.x{$device}.nsg13_lv_nmos[vds]) / abs(@n.xota.x{$device}.nsg13_lv_nmos[vdss])
      echo "swing_{$device}_vds_over_vdsat_{$side} = $&ratio"
      let counted = counted + 1 + 0 * ratio
      if ratio < least
        let least = ratio
      end
    end
    foreach device m5 m6 m7 m8
      unlet ratio
      let ratio = abs(@n.xota.x{$device}.nsg13_lv_pmos[vds]) / abs(@n.xota.x{$device}.nsg13_lv_pmos[vdss])
      echo "swing_{$device}_vds_over_vdsat_{$side} = $&ratio"
      let counted = counted + 1 + 0 * ratio
      if ratio < least
        let least = ratio
      end
    end
    if counted = 13
      echo "swing_headroom_min_{$side} = $&least"
    end
    let counted_all = counted_all + counted
    if least < least_all
      let least_all = least
    end

    * ota_bias's sink replica M16 and its cascode M15, whose source is vrefn
    foreach device m15 m16
      unlet ratio
      let ratio = abs(@n.xbias.x{$device}.nsg13_lv_nmos[vds]) / abs(@n.xbias.x{$device}.nsg13_lv_nmos[vdss])
      echo "swing_bias_{$device}_vds_over_vdsat_{$side} = $&ratio"
    end

    * references
    let cmfb_less_vbsink = 1e3 * (v(cmfb) - v(vbsink))
    let vdd_less_vrefp = v(vdd) - v(vrefp)
    echo "swing_cmfb_less_vbsink_mv_{$side} = $&cmfb_less_vbsink"
    echo "swing_vdd_less_vrefp_v_{$side} = $&vdd_less_vrefp"
  end
  if counted_all = 39
    echo "swing_headroom_min = $&least_all"
  end
end
.endc
.end
