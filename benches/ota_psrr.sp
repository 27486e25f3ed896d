ota_psrr: supply rejection of ota_fc in the stage's amplify-phase loop, at 1 MHz
* The feedback network of loop_gain without its probes. A differential signal on the DAC plates gives
* the closed-loop gain, then 1 V on vdd gives what reaches voutp. The output is taken single-ended,
* because the two halves of the schematic match exactly and the differential output sees no supply.
.param vcm = 0.6 vcmi = 0.75 ibias = 20u

Vdd vdd 0 dc {vdd} ac 0
Vss vss 0 0
Vcm vcm 0 {vcm}
Vcmi vcmi 0 {vcmi}
Ibias vdd ibias {ibias}

Xbias ibias vbfold vbfoldc vbcasc vbsink vdd vss ota_bias
Xota vinp vinn voutp voutn cmfb ibias vbfold vbfoldc vbcasc vdd vss ota_fc

Vdap dap vcm dc 0 ac 0
Vdan dan vcm dc 0 ac 0
Xcaps vinp vinn dap voutn dan voutp vss cap_array
Xcmfb cmfb voutp cmfb voutp voutn cmfb voutn vss cap_cmfb
XCLp voutp vss cap_cmim w=17.3u l=17.3u
XCLn voutn vss cap_cmim w=17.3u l=17.3u

* DC paths. Through 1 Gohm the pair's gate current would pull the inputs 20 mV off vcmi at ff
* and 85 C, so the inputs take 100 Mohm.
Vshiftp dcp voutn {vcmi - vcm}
Rdcp dcp vinp 100meg
Vshiftn dcn voutp {vcmi - vcm}
Rdcn dcn vinn 100meg
Ecm cmerr 0 value = {1000 * ((v(voutp) + v(voutn)) / 2 - v(vcm))}
Rcm cmerr cmfb 1g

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
  alter vdap acmag = 0.5
  alter vdan acmag = 0.5
  alter vdan acphase = 180
  ac lin 1 1meg 1meg
  let signal = mag(v(voutp) - v(voutn))
  alter vdap acmag = 0
  alter vdan acmag = 0
  alter vdd acmag = 1
  ac lin 1 1meg 1meg
  let supply = mag(v(voutp))
  let closed_loop_gain = ac1.signal
  let psrr_db = 20 * log10(closed_loop_gain / supply)
  echo "closed_loop_gain = $&closed_loop_gain"
  echo "psrr_db = $&psrr_db"
end
.endc
.end
