startup: residue_stage from a cold supply ramp, judged at the end of the amplify phase on the last cycles
* vdd, the bias current and every bench level rise from zero over tramp with clk held low (the
* amplify phase), as they would when the converter is switched on. Then the stage is clocked at
* 50 MS/s with one full-residue input throughout (vin = 0.4 V against a DAC level of 0.3 V, residue
* +0.4 V), the next stage's load precharged to 0.3 V opposite to it in every sample phase, and the
* last amplify phase lasts 1.5 periods: its residue at the end is the final value. The post command
* judges the last two ordinary cycles at the end of their amplify phases: the residue against the
* final value, the output common mode against vcm, and each booster's held node against its
* reference. The booster nodes and references are nets inside the stage, so the deck runs on the
* schematic only.
.param vcm = 0.6 vcmi = 0.75 ibias = 20u
.param period = 20n tramp = 1u cycles = 24 dac = 0.3 step = 0.1 preload = 0.3
.param tlong = {tramp + cycles * period}
.param tstop = {tlong + 2 * period + 4n}

* everything from zero over tramp; ibias from a rail of its own, so i(vdd) is the stage's current alone
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Vss vss 0 0
Vcm vcm 0 pwl(0 0 {tramp} {vcm})
Vcmi vcmi 0 pwl(0 0 {tramp} {vcmi})
Vbiasrail biasrail 0 pwl(0 0 {tramp} {vdd})
Ibias biasrail ibias pwl(0 0 {tramp} {ibias})

* clk high = sample. It is low through the ramp and starts at tramp; the last amplify phase ends a
* whole period late, on an edge of its own, as in the residue bench.
Vclkreg clkreg 0 pulse(0 {vdd} {tramp} 50p 50p {period / 2 - 50p} {period})
Vhold hold 0 pwl(0 0 {tlong + period / 2 + 1n} 0 {tlong + period / 2 + 1.05n} 1)
Vlast last 0 pwl(0 0 {tlong + 2 * period} 0 {tlong + 2 * period + 50p} {vdd})
Bclk clk 0 v = v(clkreg) * (1 - v(hold)) + v(last)

Xdut vinp vinn dap dan voutp voutn vcm vcmi clk ibias vdd vss residue_stage

* differential input and DAC level, scaled up with the ramp
Vinp vinp vcm pwl(0 0 {tramp} {(dac + step) / 2})
Einn vinn vcm vcm vinp 1
Vdap dap vcm pwl(0 0 {tramp} {dac / 2})
Edan dan vcm vcm dap 1

* next stage: 450 fF a side, on the outputs in p2 and precharged in p1 to 0.3 V differential
* opposite to the residue
XCLp loadp vss cap_cmim w=17.3u l=17.3u
XCLn loadn vss cap_cmim w=17.3u l=17.3u
Sloadp voutp loadp xdut.p2 vss load_switch
Sloadn voutn loadn xdut.p2 vss load_switch
Sprep loadp prep xdut.p1 vss load_switch
Spren loadn pren xdut.p1 vss load_switch
Vprep prep vcm pwl(0 0 {tramp} {-preload / 2})
Epren pren vcm vcm prep 1
* The switches' threshold is the final vdd/2. Through the ramp p2 follows vdd slowly, and a switch
* without hysteresis chattered where p2 crossed its threshold (time step too small at 500 ns, ss 0 C),
* so these turn on at 0.7 V and off at 0.5 V.
.model load_switch sw vt = {vdd / 2} vh = 0.1 ron = 250 roff = 1e12

* No .ic: the operating point at zero supply is every node at zero. Without minbreak, ngspice stopped
* with a time step too small at clkreg's first edge in the long phase (1.07 us with two cycles, 1.51 us
* with 24, ss 0 C), whether clk took clkreg through a product or a choice; 0.1 ps is far under the
* 20 ps step.
.options minbreak=1e-13
.tran 20p {tstop}

.control
run
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(clk) v(vdd) v(xdut.p1) v(xdut.p1b) v(xdut.p1e) v(xdut.p1eb) v(xdut.p2) v(xdut.p2b) v(voutp) v(voutn) v(vinp) v(vinn) v(dap) v(dan) v(vcm) v(xdut.xota.fn) v(xdut.xota.fp) v(xdut.xota.sn) v(xdut.xota.sp) v(xdut.vrefp) v(xdut.vrefn)
.endc
.end
