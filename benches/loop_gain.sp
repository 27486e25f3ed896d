loop_gain: differential and common-mode loop gain of ota_fc in the amplify phase
* The stage's feedback network in the amplify phase, with its switches: cap_array's Cs from each
* summing node through the DAC switch to the DAC level, Ca through its switch to the opposite output,
* cmfb_sc with Cr beside Cc, the open sample-phase switches, and the 450 fF load. Both loops are broken
* at the OTA outputs by Tian's probes, a voltage source in series and a current source into the OTA
* side, driven as a differential or a common-mode pair. With the probes at rest the loop is closed,
* and a differential signal at the DAC levels drives it as a residue does. The current through each
* branch of a summing node (Cs, Ca, the OTA's gate, the open top-plate switch) over the voltage across
* it gives that branch's capacitance, and beta = Ca / (Cs + Ca + Cgate + Cswitch), as the stage
* sees them, Miller multiplication by the fold nodes included.
.param vcm = 0.6 vcmi = 0.75 ibias = 20u

Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm}
Vcmi vcmi 0 {vcmi}
Ibias vdd ibias {ibias}

Xbias ibias vbfold vbfoldc vbcasc vbsink vrefn vrefp vdd vss ota_bias
Xota gatep gaten otap otan cmfb ibias vbfold vbfoldc vbcasc vbsink vrefn vrefp vdd vss ota_fc

* gate current of each input
Vgatep vinp gatep 0
Vgaten vinn gaten 0

* probes: OTA side otap and otan, network side voutp and voutn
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

* current through each branch of the summing nodes, at the array's own pins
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

* DC paths. The open top-plate switch's PMOS diffusion leaks into each summing node, by 0.3 nA at
* tt and 85 C, so the inputs take 10 Mohm; through 100 Mohm they sat 29 mV above vcmi.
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
  * differential: voltage then current injection
  alter vprobep acmag = 1
  alter vproben acmag = 1
  alter vproben acphase = 180
  ac dec 20 1k 20g
  let vv = (v(otap) - v(otan)) / 2
  let iv = (i(vprobep) - i(vproben)) / 2

  alter vprobep acmag = 0
  alter vproben acmag = 0
  alter iprobep acmag = 1
  alter iproben acmag = 1
  alter iproben acphase = 180
  ac dec 20 1k 20g
  let vi = (v(otap) - v(otan)) / 2
  let ii = (i(vprobep) - i(vproben)) / 2
  let loop = -1 / (1 - 1 / (2 * (ac1.iv * vi - ac1.vv * ii) - ac1.vv - ii))
  let phase = 180 / pi * cph(loop)
  let phase = phase - 360 * floor((phase[0] + 180) / 360)
  meas ac loop_unity_hz when vdb(loop) = 0 fall = 1
  meas ac loop_phase find phase at = loop_unity_hz
  let phase_margin_deg = 180 + loop_phase
  echo "phase_margin_deg = $&phase_margin_deg"
  set unity_hz = $&loop_unity_hz

  * closed loop, driven from the DAC levels
  alter iprobep acmag = 0
  alter iproben acmag = 0
  alter iproben acphase = 0
  alter vdacp acmag = 1
  alter vdacn acmag = 1
  alter vdacn acphase = 180
  ac dec 20 1k 20g
  * each branch's differential current over the differential voltage across it
  let summing = v(vinp) - v(vinn)
  let omega = 2 * pi * frequency
  let sampling_cap = imag((i(vsamplep) - i(vsamplen)) / (v(platesp) - v(platesn) - summing)) / omega
  let feedback_cap = imag((i(vfeedp) - i(vfeedn)) / (v(platefp) - v(platefn) - summing)) / omega
  let input_cap = imag((i(vgatep) - i(vgaten)) / summing) / omega
  let switch_cap = imag((i(vswitchp) - i(vswitchn)) / summing) / omega
  let beta = feedback_cap / (sampling_cap + feedback_cap + input_cap + switch_cap)
  meas ac input_cap_low find input_cap at = 100e3
  meas ac input_cap_high find input_cap at = $unity_hz
  meas ac feedback_factor find beta at = 100e3
  meas ac feedback_factor_unity find beta at = $unity_hz
  meas ac sampling_cap_low find sampling_cap at = 100e3
  meas ac feedback_cap_low find feedback_cap at = 100e3
  meas ac switch_cap_low find switch_cap at = 100e3
  let input_cap_ff = 1e15 * input_cap_low
  let input_cap_unity_ff = 1e15 * input_cap_high
  let sampling_cap_ff = 1e15 * sampling_cap_low
  let feedback_cap_ff = 1e15 * feedback_cap_low
  let switch_cap_ff = 1e15 * switch_cap_low
  echo "input_cap_ff = $&input_cap_ff"
  echo "input_cap_unity_ff = $&input_cap_unity_ff"
  echo "sampling_cap_ff = $&sampling_cap_ff"
  echo "feedback_cap_ff = $&feedback_cap_ff"
  echo "switch_cap_ff = $&switch_cap_ff"
  alter vdacp acmag = 0
  alter vdacn acmag = 0
  alter vdacn acphase = 0

  * common mode: both probes in phase
  alter vprobep acmag = 1
  alter vproben acmag = 1
  alter vproben acphase = 0
  ac dec 20 1k 20g
  let vv = (v(otap) + v(otan)) / 2
  let iv = (i(vprobep) + i(vproben)) / 2
  alter vprobep acmag = 0
  alter vproben acmag = 0
  alter iprobep acmag = 1
  alter iproben acmag = 1
  ac dec 20 1k 20g
  let vi = (v(otap) + v(otan)) / 2
  let ii = (i(vprobep) + i(vproben)) / 2
  let loop = -1 / (1 - 1 / (2 * (ac4.iv * vi - ac4.vv * ii) - ac4.vv - ii))
  let phase = 180 / pi * cph(loop)
  let phase = phase - 360 * floor((phase[0] + 180) / 360)
  meas ac cm_unity_hz when vdb(loop) = 0 fall = 1
  meas ac cm_phase find phase at = cm_unity_hz
  let cm_phase_margin_deg = 180 + cm_phase
  echo "cm_phase_margin_deg = $&cm_phase_margin_deg"
end
.endc
.end
