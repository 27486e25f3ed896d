ota_ac: open-loop differential DC gain of ota_fc with its bias
* Each input takes its DC from its own output through 100 Mohm, shifted from vcm to vcmi, so the
* differential loop is closed at DC and the inputs sit at vcmi. An ideal bench amplifier of the output
* common-mode error drives cmfb through 1 Gohm. The AC input arrives through 1 F.
.param vcm = 0.6 vcmi = 0.75 ibias = 20u

Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm}
Vcmi vcmi 0 {vcmi}
Ibias vdd ibias {ibias}

Xbias ibias vbfold vbfoldc vbcasc vbsink vrefn vrefp vdd vss ota_bias
Xota vinp vinn voutp voutn cmfb ibias vbfold vbfoldc vbcasc vbsink vrefn vrefp vdd vss ota_fc

* the next stage's sampling network, 450 fF a side
XCLp voutp vss cap_cmim w=17.3u l=17.3u
XCLn voutn vss cap_cmim w=17.3u l=17.3u

* DC paths. Through 1 Gohm the pair's gate current would pull the inputs 20 mV off vcmi at ff
* and 85 C, so the inputs take 100 Mohm.
Vshiftp dcp voutn {vcmi - vcm}
Rdcp dcp vinp 100meg
Vshiftn dcn voutp {vcmi - vcm}
Rdcn dcn vinn 100meg
* The common-mode amplifier stops 0.5 V beyond the rails, and the operating point starts from cmfb
* and the outputs at their levels. With the boosted OTA, ngspice otherwise found false operating
* points in some mismatch samples, with cmfb driven far below vss (to -312 V unbounded, -1.35 V
* with 2 V of room) and the outputs at a rail. Held at the rails, the amplifier could not outdrive
* through 1 Gohm the switches' leakage into cmfb at ff and 85 C.
Ecm cmerr 0 value = {max(-0.5, min(v(vdd) + 0.5, 1000 * ((v(voutp) + v(voutn)) / 2 - v(vcm))))}
Rcm cmerr cmfb 1g
.nodeset v(cmfb)=0.3 v(voutp)={vcm} v(voutn)={vcm}

* differential AC input
Cacp vinp acp 1
Cacn vinn acn 1
Vacp acp vcmi dc 0 ac 0.5
Vacn acn vcmi dc 0 ac -0.5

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
  * the cmfb level that the bench amplifier found, against the bias generator's nominal
  let cmfb_offset_mv = 1000 * (v(cmfb) - v(vbsink))
  echo "cmfb_offset_mv = $&cmfb_offset_mv"
  ac dec 10 1 10g
  let gain = vdb(voutp, voutn)
  meas ac dc_gain_db find gain at=10
end
.endc
.end
