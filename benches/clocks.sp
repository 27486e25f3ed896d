clocks: non-overlapping clocks of clock_gen, loaded by every switch of the stage
* Each phase drives the gates of the switches that it drives in the stage, with their channels at the
* level they pass. The waveform goes to clocks.txt, and the bench's post command measures it.
.param period = 20n vcm = 0.6 vcmi = 0.75 vbsink = 0.5

Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm}
Vcmi vcmi 0 {vcmi}
Vbsink vbsink 0 {vbsink}
Vclk clk 0 pulse(0 {vdd} 1n 50p 50p {period / 2 - 50p} {period})

Xclocks clk p1 p1b p1e p1eb p2 p2b vdd vss clock_gen

* sample phase: input switches, Ca reset, output reset; top-plate switches on p1e
Xinp vcm vcm p1 p1b vdd vss sw_input
Xinn vcm vcm p1 p1b vdd vss sw_input
Xcarp vcm vcm p1 p1b vdd vss sw_ca_reset
Xcarn vcm vcm p1 p1b vdd vss sw_ca_reset
Xresp vcm vcm p1 p1b vdd vss sw_out_reset
Xresn vcm vcm p1 p1b vdd vss sw_out_reset
Xtopp vcmi vcmi p1e p1eb vdd vss sw_top
Xtopn vcmi vcmi p1e p1eb vdd vss sw_top

* amplify phase: DAC switches and Ca's connection to the outputs
Xdacp vcm vcm p2 p2b vdd vss sw_dac
Xdacn vcm vcm p2 p2b vdd vss sw_dac
Xcacp vcm vcm p2 p2b vdd vss sw_ca_connect
Xcacn vcm vcm p2 p2b vdd vss sw_ca_connect

* the CMFB's own switches on both phases
Xcmfb vcm vcm vbsink vcm vbsink p1 p1b p2 p2b vdd vss cmfb_sc

.control
tran 5p 86n
set wr_singlescale
set wr_vecnames
wrdata clocks.txt v(clk) v(vdd) v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b)
.endc
.end
