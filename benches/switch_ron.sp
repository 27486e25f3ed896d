switch_ron: on-resistance of each switch over its signal range, and its RC with the load it drives
* Every switch is on (on at vdd, onb at vss) with 10 mV across it, centred on a level that one DC
* sweep of vx carries across the switch's own range. The capacitances come from cap_cmim instances
* in this deck at the corner, read as AC currents at 1 MHz.
.param vcm = 0.6 vcmi = 0.75 ibias = 20u
.param drop = 10m

Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm}
Ibias vdd ibias {ibias}
Vx vx 0 0

* levels: each range's low end plus its span times vx
Bcen_input cen_input 0 v = 0.4 + 0.4 * v(vx)
Bcen_dac cen_dac 0 v = 0.45 + 0.3 * v(vx)
Bcen_top cen_top 0 v = 0.7 + 0.1 * v(vx)
Bcen_ca_reset cen_ca_reset 0 v = 0.55 + 0.1 * v(vx)
Bcen_ca_connect cen_ca_connect 0 v = 0.4 + 0.4 * v(vx)
Bcen_out_reset cen_out_reset 0 v = 0.4 + 0.4 * v(vx)
Bcen_cmfb cen_cmfb 0 v = 0.4 + 0.4 * v(vx)

* switches, 10 mV across each
Vhi_input a_input cen_input {drop / 2}
Vlo_input cen_input b_input {drop / 2}
Xinput a_input b_input vdd vss vdd vss sw_input
Vhi_dac a_dac cen_dac {drop / 2}
Vlo_dac cen_dac b_dac {drop / 2}
Xdac a_dac b_dac vdd vss vdd vss sw_dac
Vhi_top a_top cen_top {drop / 2}
Vlo_top cen_top b_top {drop / 2}
Xtop a_top b_top vdd vss vdd vss sw_top
Vhi_ca_reset a_ca_reset cen_ca_reset {drop / 2}
Vlo_ca_reset cen_ca_reset b_ca_reset {drop / 2}
Xca_reset a_ca_reset b_ca_reset vdd vss vdd vss sw_ca_reset
Vhi_ca_connect a_ca_connect cen_ca_connect {drop / 2}
Vlo_ca_connect cen_ca_connect b_ca_connect {drop / 2}
Xca_connect a_ca_connect b_ca_connect vdd vss vdd vss sw_ca_connect
Vhi_out_reset a_out_reset cen_out_reset {drop / 2}
Vlo_out_reset cen_out_reset b_out_reset {drop / 2}
Xout_reset a_out_reset b_out_reset vdd vss vdd vss sw_out_reset
Vhi_cmfb a_cmfb cen_cmfb {drop / 2}
Vlo_cmfb cen_cmfb b_cmfb {drop / 2}
Xcmfb a_cmfb b_cmfb vdd vss vdd vss sw_cmfb

* capacitors, each driven alone from one plate with the others at AC ground
Vcs cs_bottom 0 dc 0 ac 1
Vca ca_bottom 0 dc 0 ac 1
Xarray vss vss cs_bottom ca_bottom vss vss vss cap_array
Vcr cr_top 0 dc 0 ac 1
Vcc cc_bottom 0 dc 0 ac 1
Xsense cr_top vss vss cc_bottom vss vss vss vss cap_cmfb

* the open top-plate switch as the summing node sees it in the amplify phase
Vtop_open top_open 0 dc {vcmi} ac 1
Vtop_far top_far 0 {vcmi}
Xtop_open top_open top_far vss vdd vdd vss sw_top

* OTA in the sample phase: inputs at vcmi, outputs held at vcm through the reset switches
Vinp vinp 0 dc {vcmi} ac 1
Vinn vinn 0 dc {vcmi}
Xbias ibias vbfold vbfoldc vbcasc vbsink vrefn vrefp vdd vss ota_bias
Xota vinp vinn voutp voutn cmfb ibias vbfold vbfoldc vbcasc vbsink vrefn vrefp vdd vss ota_fc
Xresetp voutp vcm vdd vss vdd vss sw_out_reset
Xresetn voutn vcm vdd vss vdd vss sw_out_reset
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
echo "output_cm_v = $&output_cm"
let wrong = 0
if abs(output_cm - v(vcm)) > 0.02
  echo "wrong operating point: output common mode $&output_cm V is more than 20 mV from vcm"
  let wrong = 1
end
if wrong = 0
  * capacitances at 1 MHz
  ac lin 1 1meg 1meg
  let wrong = 0
  let omega = 2 * pi * real(frequency)
  let cs = abs(imag(i(vcs))) / omega
  let ca = abs(imag(i(vca))) / omega
  let cc = abs(imag(i(vcc))) / omega
  let cr = abs(imag(i(vcr))) / omega
  let cin = abs(imag(i(vinp))) / omega
  let top_open = abs(imag(i(vtop_open))) / omega
  foreach name cs ca cc cr cin top_open
    let value = {$name}
    if value < 1e-15
      echo "no capacitance: {$name} reads under 1 fF, so no RC is printed"
      let wrong = 1
    end
  end
  foreach name cs ca cc cr top_open
    let value = {$name} * 1e15
    echo "{$name}_ff = $&value"
  end
  let value = cin * 1e15
  echo "cin_sample_ff = $&value"
end
if wrong = 0
  * loads: the summing node adds 30 fF of wiring, an OTA output 100 fF of drains and wiring
  let load_input = cs
  let load_dac = cs
  let load_top = cs + ca + 30e-15 + cin
  let load_ca_reset = ca
  let load_ca_connect = ca
  let load_out_reset = ca + cc + cr + 100e-15
  let load_cmfb = cr

  * on-resistance over each range
  dc vx 0 1 0.01
  foreach kind input dac top ca_reset ca_connect out_reset cmfb
    let ron = vecmax((v(a_{$kind}) - v(b_{$kind})) / abs(i(vhi_{$kind})))
    let rc = ron * ac1.load_{$kind} * 1e9
    echo "ron_{$kind}_ohm = $&ron"
    echo "rc_{$kind}_ns = $&rc"
  end
end
.endc
.end
