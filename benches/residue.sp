residue: residue of residue_stage at 50 MS/s into the next stage's sampling capacitors
* One DAC code (N = 3, 0.3 V differential) throughout. Forty warm-up cycles sample vin = vda while
* the switched CMFB settles from the operating point, and the last of them is the zero-residue cycle.
* Then vin = 0.4 V (residue +0.4 V), vin = 0.2 V (-0.4 V), and vin = 0.4 V again with clk held low
* for a whole period more, so that amplify phase lasts 1.5 periods. Its residue at the end is the
* final value, and its residue from 12 to 20 ns shows a slow doublet. The waveform goes to
* residue.txt for the post command.
.param vcm = 0.6 vcmi = 0.75 ibias = 20u
.param period = 20n warmup = 40 dac = 0.3 step = 0.1 preload = 0.3
.param tpos = {warmup * period}
.param tneg = {tpos + period}
.param tlong = {tneg + period}
.param tstop = {tlong + 2 * period + 4n}

Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm}
Vcmi vcmi 0 {vcmi}
* ibias from a rail of its own, so i(vdd) is the stage's current alone
Vbiasrail biasrail 0 {vdd}
Ibias biasrail ibias {ibias}

* clk high = sample; the last amplify phase ends a whole period late, on an edge of its own
Vclkreg clkreg 0 pulse({vdd} 0 {period / 2} 50p 50p {period / 2 - 50p} {period})
Vhold hold 0 pwl(0 0 {tlong + period / 2 + 1n} 0 {tlong + period / 2 + 1.05n} 1)
Vlast last 0 pwl(0 0 {tlong + 2 * period} 0 {tlong + 2 * period + 50p} {vdd})
Bclk clk 0 v = v(clkreg) * (1 - v(hold)) + v(last)

Xdut vinp vinn dap dan voutp voutn vcm vcmi clk ibias vdd vss residue_stage

* the input moves 3 ns into p2, while the input switches are open
Vinp vinp vcm pwl(0 {dac / 2} {tpos - period / 2 + 3n} {dac / 2} {tpos - period / 2 + 4n} {(dac + step) / 2}
+ {tneg - period / 2 + 3n} {(dac + step) / 2} {tneg - period / 2 + 4n} {(dac - step) / 2}
+ {tlong - period / 2 + 3n} {(dac - step) / 2} {tlong - period / 2 + 4n} {(dac + step) / 2})
Einn vinn vcm vcm vinp 1
Vdap dap vcm {dac / 2}
Vdan dan vcm {-dac / 2}

* next stage: 450 fF a side, on the outputs in p2 and precharged in p1 to 0.3 V differential opposite
* to the residue (the zero-residue cycle takes the level of the positive one)
XCLp loadp vss cap_cmim w=17.3u l=17.3u
XCLn loadn vss cap_cmim w=17.3u l=17.3u
Sloadp voutp loadp xdut.p2 vss load_switch
Sloadn voutn loadn xdut.p2 vss load_switch
Sprep loadp prep xdut.p1 vss load_switch
Spren loadn pren xdut.p1 vss load_switch
Vprep prep vcm pwl(0 {-preload / 2} {tneg + 2n} {-preload / 2} {tneg + 3n} {preload / 2}
+ {tlong + 2n} {preload / 2} {tlong + 3n} {-preload / 2})
Epren pren vcm vcm prep 1
* about the on-resistance of the next stage's sampling switch (runs/switch_ron.md)
.model load_switch sw vt = {vdd / 2} vh = 0 ron = 250 roff = 1e12

* The DC operating point holds cmfb only through capacitors and open switches, and at ss and 0 C
* ngspice finds none unless the outputs, cmfb and the summing nodes start near their levels. All of
* them are pins or labels of the stage's top cell.
.ic v(voutp)={vcm} v(voutn)={vcm} v(xdut.cmfb)=0.3 v(xdut.sump)={vcmi} v(xdut.sumn)={vcmi}

.tran 20p {tstop}

.control
run
set wr_singlescale
set wr_vecnames
wrdata residue.txt v(clk) v(vdd) v(xdut.p1) v(xdut.p1b) v(xdut.p1e) v(xdut.p1eb) v(xdut.p2) v(xdut.p2b) v(voutp) v(voutn) v(vinp) v(vinn) v(dap) v(dan) v(vcm) i(vdd)
.endc
.end
