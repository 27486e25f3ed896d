offset: input-referred offset of ota_fc, one mismatch sample a run
* Ideal bench sources close the differential loop at unity gain around vcmi, so the differential input
* settles at the offset. Positive means the input must stand above vinn to balance the outputs.
.param vcm = 0.6 vcmi = 0.75 ibias = 20u

Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm}
Vcmi vcmi 0 {vcmi}
Ibias vdd ibias {ibias}

Xbias ibias vbfold vbfoldc vbcasc vbsink vrefn vrefp vdd vss ota_bias
Xota vinp vinn voutp voutn cmfb ibias vbfold vbfoldc vbcasc vbsink vrefn vrefp vdd vss ota_fc

Bfeedp vinp 0 v = v(vcmi) - (v(voutp) - v(voutn)) / 2
Bfeedn vinn 0 v = v(vcmi) + (v(voutp) - v(voutn)) / 2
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
  let offset_mv = 1000 * (v(vinp) - v(vinn))
  echo "offset_mv = $&offset_mv"
end
.endc
.end
