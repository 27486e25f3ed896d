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

Xbias ibias vbfold vbfoldc vbcasc vbsink vrefn vrefp vdd vss ota_bias
Xota vinp vinn voutp voutn cmfb ibias vbfold vbfoldc vbcasc vbsink vrefn vrefp vdd vss ota_fc

Vdap dap vcm dc 0 ac 0
Vdan dan vcm dc 0 ac 0

* clocks held at the rails in the amplify phase, as the clock drivers hold them
Vp1 p1 vss 0
Vp1b p1b vdd 0
Vp1e p1e vss 0
Vp1eb p1eb vdd 0
Vp2 p2 vdd 0
Vp2b p2b vss 0

* feedback network: summing node vinp under Csp and Cap, Cap returning from voutn through its switch
Xcaps vinp vinn bsp bap bsn ban vss cap_array
Xdacp bsp dap p2 p2b vdd vss sw_dac
Xdacn bsn dan p2 p2b vdd vss sw_dac
Xcacp bap voutn p2 p2b vdd vss sw_ca_connect
Xcacn ban voutp p2 p2b vdd vss sw_ca_connect

* the sample phase's switches, open
Xinp bsp vcm p1 p1b vdd vss sw_input
Xinn bsn vcm p1 p1b vdd vss sw_input
Xtopp vinp vcmi p1e p1eb vdd vss sw_top
Xtopn vinn vcmi p1e p1eb vdd vss sw_top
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
