booster: loop gain, phase margin and headroom of ota_fc's boosters in the amplify phase, schematic only
* A booster loop closes inside ota_fc, so the deck holds the generator's probed copy, which brings
* each booster's output and the cascode gate it drives out as two ports. One loop is opened at a
* time while the other three stay closed through their probes at rest. The network, its DC paths
* and the main loop's probes are those of loop_gain.
.param vcm = 0.6 vcmi = 0.75 ibias = 20u
.include build/benches/ota_fc_probed.cdl

Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm}
Vcmi vcmi 0 {vcmi}
Ibias vdd ibias {ibias}

Xbias ibias vbfold vbfoldc vbcasc vbsink vrefn vrefp vdd vss ota_bias
Xota gatep gaten otap otan cmfb ibias vbfold vbfoldc vbcasc vbsink vrefn vrefp vdd vss
+ boostfn cascfn boostfp cascfp boostsn cascsn boostsp cascsp ota_fc_probed

* booster probes: booster side boostNODE, cascode side cascNODE. The network already has nets bsp
* and bsn (the Cs bottom plates), so the probe nets must not take the port names.
Vprobefn cascfn boostfn dc 0 ac 0
Vprobefp cascfp boostfp dc 0 ac 0
Vprobesn cascsn boostsn dc 0 ac 0
Vprobesp cascsp boostsp dc 0 ac 0
Iprobefn 0 boostfn dc 0 ac 0
Iprobefp 0 boostfp dc 0 ac 0
Iprobesn 0 boostsn dc 0 ac 0
Iprobesp 0 boostsp dc 0 ac 0

* input gates, as in loop_gain
Vgatep vinp gatep 0
Vgaten vinn gaten 0

* main probes: OTA side otap and otan, network side voutp and voutn
Vprobep voutp otap dc 0 ac 0
Vproben voutn otan dc 0 ac 0
Iprobep 0 otap dc 0 ac 0
Iproben 0 otan dc 0 ac 0

* clocks held at the rails in the amplify phase, as the clock drivers hold them
Vp1 p1 vss 0
Vp1b p1b vdd 0
Vp1e p1e vss 0
Vp1eb p1eb vdd 0
Vp2 p2 vdd 0
Vp2b p2b vss 0

* feedback network: summing node vinp under Csp and Cap, Cap returning from voutn through its switch
Xcaps vinp vinn platesp platefp platesn platefn vss cap_array

* branch sources of the summing nodes, as in loop_gain
Vsamplep bsp platesp 0
Vsamplen bsn platesn 0
Vfeedp bap platefp 0
Vfeedn ban platefn 0
Xdacp bsp dacp p2 p2b vdd vss sw_dac
Xdacn bsn dacn p2 p2b vdd vss sw_dac
Vdacp dacp vcm dc 0 ac 0
Vdacn dacn vcm dc 0 ac 0
Xcacp bap voutn p2 p2b vdd vss sw_ca_connect
Xcacn ban voutp p2 p2b vdd vss sw_ca_connect

* the sample phase's switches, open
Xinp bsp vcm p1 p1b vdd vss sw_input
Xinn bsn vcm p1 p1b vdd vss sw_input
Xtopp switchp vcmi p1e p1eb vdd vss sw_top
Xtopn switchn vcmi p1e p1eb vdd vss sw_top
Vswitchp vinp switchp 0
Vswitchn vinn switchn 0
Xcarp bap vcm p1 p1b vdd vss sw_ca_reset
Xcarn ban vcm p1 p1b vdd vss sw_ca_reset
Xresp voutp vcm p1 p1b vdd vss sw_out_reset
Xresn voutn vcm p1 p1b vdd vss sw_out_reset

* switched-capacitor CMFB, Cr beside Cc
Xcmfb voutp voutn cmfb vcm vbsink p1 p1b p2 p2b vdd vss cmfb_sc
XCLp voutp vss cap_cmim w=17.3u l=17.3u
XCLn voutn vss cap_cmim w=17.3u l=17.3u

* DC paths, as in loop_gain: the open top-plate switch leaks into each summing node, hence 10 Mohm
Vshiftp dcp voutn {vcmi - vcm}
Rdcp dcp vinp 10meg
Vshiftn dcn voutp {vcmi - vcm}
Rdcn dcn vinn 10meg
* The common-mode amplifier stops 0.5 V beyond the rails, and the operating point starts from cmfb
* and the outputs at their levels. With the boosted OTA, ngspice otherwise found false operating
* points in some mismatch samples, with cmfb driven far below vss (to -312 V unbounded, -1.35 V
* with 2 V of room) and the outputs at a rail. Held at the rails, the amplifier could not outdrive
* through 1 Gohm the switches' leakage into cmfb at ff and 85 C.
Ecm cmerr 0 value = {max(-0.5, min(v(vdd) + 0.5, 1000 * ((v(voutp) + v(voutn)) / 2 - v(vcm))))}
Rcm cmerr cmfb 1g
.nodeset v(cmfb)=0.3 v(voutp)={vcm} v(voutn)={vcm}

.control
op
let output_cm = (v(voutp) + v(voutn)) / 2
let input_cm = (v(vinp) + v(vinn)) / 2
let input_cm_error = input_cm - v(vcmi)
echo "output_cm_v = $&output_cm"
echo "input_cm_v = $&input_cm"
let wrong = 0
if output_cm < 0.4 | output_cm > 0.8
  echo "wrong operating point: output common mode $&output_cm V is outside 0.4 to 0.8 V"
  let wrong = 1
end
if abs(input_cm_error) > 0.02
  echo "wrong operating point: input common mode $&input_cm V is more than 20 mV from vcmi"
  let wrong = 1
end
if wrong = 0
  * held nodes against their references
  foreach node fn fp
    unlet held_error
    let held_error = 1e3 * (v(xota.{$node}) - v(vrefp))
    echo "booster_{$node}_error_mv = $&held_error"
  end
  foreach node sn sp
    unlet held_error
    let held_error = 1e3 * (v(xota.{$node}) - v(vrefn))
    echo "booster_{$node}_error_mv = $&held_error"
  end

  * Headroom of every booster device, as its margin over saturation and as vds over vdss. PSP gives
  * a PMOS device's vds and vdss as magnitudes, and abs() keeps the same lines right either way. A
  * figure whose probe fails is left empty and not counted, and the least of its kind is then not
  * printed.
  let least_margin = 1e6
  let least_ratio = 1e6
  let counted_margins = 0
  let counted_ratios = 0
  foreach node fn fp
    foreach device m1 m2 m3 m4 m5 m6 m7
      unlet margin ratio
      let margin = 1e3 * (abs(@n.xota.xboost{$node}.x{$device}.nsg13_lv_nmos[vds]) - abs(@n.xota.xboost{$node}.x{$device}.nsg13_lv_nmos[vdss]))
      echo "booster_{$node}_{$device}_sat_margin_mv = $&margin"
      let counted_margins = counted_margins + 1 + 0 * margin
      if margin < least_margin
        let least_margin = margin
      end
      let ratio = abs(@n.xota.xboost{$node}.x{$device}.nsg13_lv_nmos[vds]) / abs(@n.xota.xboost{$node}.x{$device}.nsg13_lv_nmos[vdss])
      echo "booster_{$node}_{$device}_vds_over_vdsat = $&ratio"
      let counted_ratios = counted_ratios + 1 + 0 * ratio
      if ratio < least_ratio
        let least_ratio = ratio
      end
    end
    foreach device m8 m9
      unlet margin ratio
      let margin = 1e3 * (abs(@n.xota.xboost{$node}.x{$device}.nsg13_lv_pmos[vds]) - abs(@n.xota.xboost{$node}.x{$device}.nsg13_lv_pmos[vdss]))
      echo "booster_{$node}_{$device}_sat_margin_mv = $&margin"
      let counted_margins = counted_margins + 1 + 0 * margin
      if margin < least_margin
        let least_margin = margin
      end
      let ratio = abs(@n.xota.xboost{$node}.x{$device}.nsg13_lv_pmos[vds]) / abs(@n.xota.xboost{$node}.x{$device}.nsg13_lv_pmos[vdss])
      echo "booster_{$node}_{$device}_vds_over_vdsat = $&ratio"
      let counted_ratios = counted_ratios + 1 + 0 * ratio
      if ratio < least_ratio
        let least_ratio = ratio
      end
    end
  end
  foreach node sn sp
    foreach device m1 m2 m3 m4 m5 m6 m7
      unlet margin ratio
      let margin = 1e3 * (abs(@n.xota.xboost{$node}.x{$device}.nsg13_lv_pmos[vds]) - abs(@n.xota.xboost{$node}.x{$device}.nsg13_lv_pmos[vdss]))
      echo "booster_{$node}_{$device}_sat_margin_mv = $&margin"
      let counted_margins = counted_margins + 1 + 0 * margin
      if margin < least_margin
        let least_margin = margin
      end
      let ratio = abs(@n.xota.xboost{$node}.x{$device}.nsg13_lv_pmos[vds]) / abs(@n.xota.xboost{$node}.x{$device}.nsg13_lv_pmos[vdss])
      echo "booster_{$node}_{$device}_vds_over_vdsat = $&ratio"
      let counted_ratios = counted_ratios + 1 + 0 * ratio
      if ratio < least_ratio
        let least_ratio = ratio
      end
    end
    foreach device m8 m9
      unlet margin ratio
      let margin = 1e3 * (abs(@n.xota.xboost{$node}.x{$device}.nsg13_lv_nmos[vds]) - abs(@n.xota.xboost{$node}.x{$device}.nsg13_lv_nmos[vdss]))
      echo "booster_{$node}_{$device}_sat_margin_mv = $&margin"
      let counted_margins = counted_margins + 1 + 0 * margin
      if margin < least_margin
        let least_margin = margin
      end
      let ratio = abs(@n.xota.xboost{$node}.x{$device}.nsg13_lv_nmos[vds]) / abs(@n.xota.xboost{$node}.x{$device}.nsg13_lv_nmos[vdss])
      echo "booster_{$node}_{$device}_vds_over_vdsat = $&ratio"
      let counted_ratios = counted_ratios + 1 + 0 * ratio
      if ratio < least_ratio
        let least_ratio = ratio
      end
    end
  end
  if counted_margins = 36
    echo "booster_sat_margin_min_mv = $&least_margin"
  end
  if counted_ratios = 36
    echo "booster_headroom_min = $&least_ratio"
  end

  * main loop, differential: voltage then current injection
  alter vprobep acmag = 1
  alter vproben acmag = 1
  alter vproben acphase = 180
  ac dec 20 1k 20g
  set voltage_run = $curplot
  let vv = (v(otap) - v(otan)) / 2
  let iv = (i(vprobep) - i(vproben)) / 2
  alter vprobep acmag = 0
  alter vproben acmag = 0
  alter vproben acphase = 0
  alter iprobep acmag = 1
  alter iproben acmag = 1
  alter iproben acphase = 180
  ac dec 20 1k 20g
  let vi = (v(otap) - v(otan)) / 2
  let ii = (i(vprobep) - i(vproben)) / 2
  let loop = -1 / (1 - 1 / (2 * ({$voltage_run}.iv * vi - {$voltage_run}.vv * ii) - {$voltage_run}.vv - ii))
  let phase = 180 / pi * cph(loop)
  let phase = phase - 360 * floor((phase[0] + 180) / 360)
  meas ac main_unity_hz when vdb(loop) = 0 fall = 1
  meas ac main_phase find phase at = main_unity_hz
  let main_phase_margin_deg = 180 + main_phase
  echo "main_phase_margin_deg = $&main_phase_margin_deg"
  * The second pole is that of a two-pole loop with this crossover and margin. Its phase alone
  * would not do: a booster's doublet near the crossover can hold the phase within a few degrees
  * of 45 below its plateau for an octave, so the frequency where it falls 45 degrees jumps.
  let main_second_pole_hz = main_unity_hz * tan(main_phase_margin_deg * pi / 180)
  echo "main_second_pole_hz = $&main_second_pole_hz"
  alter iprobep acmag = 0
  alter iproben acmag = 0
  alter iproben acphase = 0

  * each booster loop alone, voltage then current injection
  foreach node fn fp sn sp
    alter vprobe{$node} acmag = 1
    ac dec 20 1k 20g
    set voltage_run = $curplot
    let vv = v(boost{$node})
    let iv = i(vprobe{$node})
    alter vprobe{$node} acmag = 0
    alter iprobe{$node} acmag = 1
    ac dec 20 1k 20g
    let vi = v(boost{$node})
    let ii = i(vprobe{$node})
    let loop = -1 / (1 - 1 / (2 * ({$voltage_run}.iv * vi - {$voltage_run}.vv * ii) - {$voltage_run}.vv - ii))
    let phase = 180 / pi * cph(loop)
    let phase = phase - 360 * floor((phase[0] + 180) / 360)
    * gain at 10 kHz, far below the booster's own pole
    meas ac booster_{$node}_dc_gain_db find vdb(loop) at = 10e3
    meas ac booster_{$node}_unity_hz when vdb(loop) = 0 fall = 1
    meas ac booster_{$node}_phase find phase at = booster_{$node}_unity_hz
    unlet phase_margin
    let phase_margin = 180 + booster_{$node}_phase
    echo "booster_{$node}_phase_margin_deg = $&phase_margin"
    alter iprobe{$node} acmag = 0
  end
end
.endc
.end
