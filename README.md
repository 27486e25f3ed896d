# gumdrop-cells

gumdrop-cells is a library of matched layout primitives for IHP SG13G2 1.2 V CMOS (sg13_lv_nmos,
sg13_lv_pmos, cap_cmim), written in Python on KLayout, and the first block built from them: the
gain-of-4 residue stage of stage 1 of a 3-3-3-2 pipeline ADC at 50 MS/s with a 0.8 V peak-to-peak
differential range. The stage is a fully differential switched-capacitor MDAC around a folded-cascode
OTA. A Python model of the pipeline with a probability-based self-test takes the stage's measured gain
and offset.

This release holds the matched primitives of the stage, drawn from the kit's SG13_dev PCells: the
common-centroid pair, the interdigitated cascode mirror, the capacitor unit array with its dummy
ring, the CMFB capacitors and the guard rings. Each comes with its CDL schematic and an intent file,
and the library has a layout check of centroids, unit counts, dummies and rings, a measurement of
the matched nets' wiring capacitance, and the project's sign-off configuration. It also holds the
parts of the stage as schematics generated from design/residue_stage.toml: the folded-cascode OTA and
its bias generator with the four OTA testbenches, the clock generator, the transmission-gate
switches and the switched-capacitor CMFB, each with a bench of its own, and the stage assembled from
them with its residue testbench. The layouts of these parts and the self-test model come next.

## Cells

| Cell | Content |
|---|---|
| pair_cc_n | NMOS pair, 4 fingers a device in ABBA BAAB, one dummy at each end, in a substrate-tap ring |
| pair_cc_p | PMOS pair, 4 fingers a device in ABBA BAAB, end dummies, n-well tap ring and an outer substrate ring |
| ring_ptap | one NMOS in a substrate-tap ring |
| ring_ntap | one PMOS in its n-well, in an n-well tap ring |
| mirror_cascode_n | NMOS cascode mirror 1:2:2 (mirror 2 um / 1 um, cascode 2 um / 0.5 um a finger), end dummies, substrate-tap ring |
| mirror_cascode_p | PMOS cascode mirror 1:2:2 (4 um / 1 um and 4 um / 0.5 um), end dummies, n-well tap ring and outer substrate ring |
| cap_array | Csp and Csn of 8 units, Cap and Can of 2 units, 5.75 um cap_cmim units (50.5 fF), a ring of 22 dummy units, substrate-tap ring |
| cap_cmfb | the CMFB's Cr and Cc of each side, one 4 um cap_cmim (24.6 fF) each, in a substrate-tap ring |
| primitives_abutted | the pairs and ringed devices in one row, boundary to boundary, joined by Metal3 rails |
| ota_fc | fully differential folded-cascode OTA with an NMOS pair (schematic only) |
| ota_bias | the bias generator of ota_fc, fed by 20 uA into ibias (schematic only) |
| clock_gen | two-phase clocks p1, p1e and p2 with their complements from one clk input (schematic only) |
| sw_input, sw_dac, sw_top, sw_ca_reset, sw_ca_connect, sw_out_reset, sw_cmfb | transmission gates of the stage, one cell a size (schematic only) |
| cmfb_sc | switched-capacitor CMFB: Cc and Cr of each side with their switches (schematic only) |
| residue_stage | the gain-of-4 MDAC: cap_array, ota_fc, ota_bias, clock_gen, the switches and cmfb_sc (schematic only) |

The primitives' sizes are set in design/library.toml and the OTA's in design/residue_stage.toml.
Every port of a drawn cell is a pin shape on its metal with its label in the top cell.

| Cell | Ports |
|---|---|
| pair_cc_n, pair_cc_p | da db ga gb s, vss (and vdd for the PMOS pair) |
| ring_ptap, ring_ntap | d g s, and the ring's rail |
| mirror_cascode_n, mirror_cascode_p | g gc s xr xa xb dr da db, vss (and vdd) |
| cap_array | sp sn bsp bap bsn ban vss |
| cap_cmfb | crpt crpb cmfb ccp ccn crnt crnb vss |
| ota_fc | vinp vinn voutp voutn cmfb vbtail vbfold vbfoldc vbcasc vdd vss |
| ota_bias | ibias vbfold vbfoldc vbcasc vbsink vdd vss |
| clock_gen | clk p1 p1b p1e p1eb p2 p2b vdd vss |
| sw_* | a b on onb vdd vss |
| cmfb_sc | sensep sensen cmfb vcm vbsink p1 p1b p2 p2b vdd vss |
| residue_stage | vinp vinn dap dan voutp voutn vcm vcmi clk ibias vdd vss |

In the mirror, g and gc are the mirror and cascode gates, s the mirror sources, x the node between a
branch's mirror and cascode devices, and d the cascode drains. Branch r is the reference and a and b
the outputs. In the array, sp and sn are the summing nodes on the top plates, bsp and bsn the
sampling capacitors' bottom plates and bap and ban the feedback capacitors' bottom plates.

A pair's finger count must be a multiple of 4. ABBA alone puts one device at both ends of the row,
and its gate then couples to both dummies while the other gate sees none.

The pair's Metal2 lines are drawn so that the two devices see the same wiring. Below the row the
drain lines da and db lie between two shield lines, with s outside them, and every drain stub runs
to the far edge of the outer drain line. Above the row the gate lines ga and gb lie between two
shields in the same way. The shields are on the ring's rail (vss, or vdd for the PMOS pair) and end on
the ring. `make matched-cap` reads signoff's extracted netlists and fails when the capacitance of
matched nets differs by more than 2 %.

## The cascode mirror

The mirror devices form one row and the cascodes a second row above it, in the same order, so each
cascode finger stands over its own branch. The order is mirror-symmetric, so every branch has its
centroid at the middle of the row. For 1:2:2 with one finger a unit it is b a r a b. A ratio set
with more than one odd finger count has no such order and is refused. One dummy stands at each end
of each row.

Between the rows, the lines xa, xr and xb lie between two shields, and every drain-to-source strap
crosses all three. Below the mirror row lie g and s, and above the cascode row gc and then da, dr,
db between shields. The gate lines come first so that no gate stub passes a diffusion via, which
keeps the least L at 0.43 um (a shorter one is refused). The reference line sits between the two
outputs, so the outputs see the same neighbours. The outputs match, but the reference cannot match
them per unit. Every line spans the row, so a one-finger reference carries a whole line. After
extraction, xa and xb of mirror_cascode_n differ by 0.16 %, while xr carries 4.57 fF a finger
against 2.82 fF. Only branches of one ratio are marked as wired alike in the intent file.

## The capacitor array

Side p fills two rows and side n two rows. The rows run p n n p, and within a side the units pair
up about the array's centre, with Ca on the middle column. Csp, Cap, Csn and Can therefore share one
centroid. A complete ring of dummy units of the same size and pitch surrounds them, with both plates
on vss.

The top plates face the summing nodes. Each active row has a TopMetal1 stripe, and the rows of one
side are joined by TopMetal2 over the dummy column: side p on the left and side n on the right. The
summing-node straps therefore pass only over vss dummies. The bottom plates drop through Via4 to
Metal3 lines under their row, and the lines reach Metal2 buses under the dummy columns. Every gap
between rows holds a TopMetal1 and a Metal5 shield on vss. Without these shields, side p's rows
would face the dummy rows and side n's rows each other, and the top plates would differ by far more
than 2 %. Units must be at least 2.4 um. Below that, the kit's cmim draws a TopMetal1 pad narrower
than TM1.a.

| Figure (make check of this release) | sp side | sn side |
|---|---|---|
| Cs, devices at the model value plus extracted coupling | 408.68 fF | 408.72 fF |
| Ca, the same | 102.32 fF | 102.33 fF |
| top plate to vss | 18.06 fF | 17.78 fF |

Eight units at the kit's cmim_core value give 404.11 fF. The coupling from each summing node to its own
Cs bottom plates adds 4.6 fF, so Cs/Ca is 3.994 rather than 4, a gain error of 0.15 % that the
stage budgets under other gain errors. `make extracted` compares each side's Cs with eight model
units within 5 %.

cap_cmfb puts Crp, Ccp, Ccn and Crn in one row. The two sense capacitors are in the middle and
share their cmfb top plate on TopMetal1.

## The OTA

ota_fc is a fully differential gain-boosted folded cascode. The NMOS input pair (16 fingers of 8 um
by 0.4 um each) sits on a cascoded tail of 720 uA. PMOS folding sources of 560 uA feed the pair's
drains (fn and fp) and, through PMOS cascodes, the outputs. NMOS cascodes and NMOS sinks of 200 uA
pull the outputs down. cmfb drives four of the ten sink units a side (k = 2/5) and vbsink the other
six, so cmfb sets the output common mode through part of the sink gate. With two of ten units the
output common mode missed 30 mV in three of the eight mismatch samples that signoff gives
(runs/mismatch.md). Four units narrow the spread but do not hold every sample within 30 mV. A rise
of vinp steers current away from voutn, so voutp rises.

Each cascode has a booster that holds its source at a reference by driving its gate. booster_p holds
the fold nodes at vrefp: NMOS source followers bring fn and vrefp down by about 0.4 V to an NMOS pair
whose PMOS mirror drives the PMOS cascode's gate. booster_n holds the NMOS cascodes' sources (sn and
sp) at vrefn: PMOS source followers, each in a well tied to its source, lift sn and vrefn to a PMOS
pair whose NMOS mirror drives the NMOS cascode's gate. Each has a cap_cmim on its output, the loop's
dominant pole. Their tails and followers are whole bias units (the tail unit for booster_p, the fold
unit for booster_n). The boosters hold the fold nodes still, so the pair's gate-drain capacitance is
no longer multiplied, and they raise the output resistance by their own gain of 18 to 27 dB.

ota_bias makes every bias voltage and both references from the 20 uA that enters ibias. Each mirrored
device of ota_fc is a whole number of units, and each unit is the same fingers at 20 uA. The bias
copies one unit of each device at the same current, so each copy sees the drain voltage of the device
it biases.

| Net | Made by | Biases |
|---|---|---|
| ibias | one unit of the tail and its cascode, both gates on the drain | the tail, the tail cascode (vbtail of ota_fc) and booster_p's tail and followers |
| vbfold | one unit of the fold source under one unit of the fold cascode, the lower gate on the cascode's drain | the PMOS folding sources and booster_n's tail and followers |
| vrefp | the drain of that fold unit | booster_p's reference for the fold nodes |
| vbfoldc | a PMOS diode fed by a copy of the tail unit | the replica's fold cascode |
| vbcasc | an NMOS diode fed by a copy of the fold unit | the replica's NMOS cascode |
| vbsink | one unit of the sink under one unit of the NMOS cascode | the sinks' fixed share, and the nominal level of cmfb |
| vrefn | the drain of that sink unit | booster_n's reference for the NMOS cascodes' sources |

ibias forces the first reference, and every other reference follows from it, so the bias has no
second stable state with no current. The sizes of every device, the unit counts and the boosters are
in design/residue_stage.toml, and `python3 -m gumdrop_cells.stage` writes cells/ota_fc.cdl,
cells/booster_n.cdl, cells/booster_p.cdl and cells/ota_bias.cdl from it. A missing or garbled entry
stops the command with the entry named, and nothing is written. The cells hold transistors and
cap_cmim only. `boosted = false` in the [ota] table gives the plain folded cascode of the same sizes,
with the cascodes on vbfoldc and vbcasc and no booster cells, so that both can be run on the same
benches (runs/boosted_ota.md).

The NMOS pair was chosen over a PMOS pair (vcmi 0.4 V) of the same offset budget. At ss and 0 C the
PMOS version gave 42.4 dB of DC gain against 60.5 dB, and 3.12 mS of input transconductance against
5.35 mS at the same tail current (runs/pair_choice_figures.md, written by `make pair-choice` on the
plain OTA).

### Testbenches

| Bench | Holds | Prints |
|---|---|---|
| ota_ac | ota_fc and ota_bias, 450 fF a side, DC loop closed through 100 Mohm, AC through 1 F | dc_gain_db, cmfb_offset_mv |
| loop_gain | the amplify-phase network with its switches (cap_array, the DAC and Ca switches closed, the sample-phase switches open, cmfb_sc with Cr beside Cc, 450 fF a side) and Tian's probes at both outputs | phase_margin_deg, cm_phase_margin_deg, loop_unity_hz, cm_unity_hz; input_cap_ff and feedback_factor at 100 kHz, input_cap_unity_ff and feedback_factor_unity at loop_unity_hz, sampling_cap_ff, feedback_cap_ff, switch_cap_ff |
| offset | ota_fc with ideal bench sources closing the differential loop around vcmi, DC | offset_mv, signed, one value a sample |
| ota_psrr | the loop_gain network, 1 V of AC on vdd at 1 MHz | psrr_db, closed_loop_gain |

Every bench also prints output_cm_v and input_cm_v. Each summing node takes its DC from its own
output through 100 Mohm, in series with a bench source of vcmi minus vcm, so the differential loop is
closed at DC and the inputs sit at vcmi (0.75 V). Through 1 Gohm, the pair's gate current would pull
the inputs 20 mV off vcmi at ff and 85 C. loop_gain and ota_psrr hold the stage's switches, and the
open top-plate switch leaks into each summing node, so there the path is 10 Mohm. An ideal bench
amplifier of the output common-mode error drives cmfb through 1 Gohm. It stops 2 V beyond the rails,
because unbounded it once drove cmfb to -312 V and ngspice found a false operating point there, while
at the rails it could not outdrive the switches' leakage at ff and 85 C. A run whose output common mode lies outside 0.4 to 0.8 V, or whose input
common mode is more than 20 mV from vcmi, prints "wrong operating point" and no figure, so the row
fails instead of reading a figure at a railed operating point.

The loop-gain probes are a voltage source in series with each output and a current source into the
OTA side. They are driven as a differential pair for phase_margin_deg and as a common-mode pair for
cm_phase_margin_deg, and the loop gain follows from one voltage and one current injection (Tian's
method). ota_psrr takes its output single-ended, from voutp. The two halves of the schematic match
exactly, so no supply signal reaches the differential output there.

With the probes at rest, loop_gain drives its closed loop from the DAC levels, as a residue does,
and reads the current through each branch of a summing node at that branch's own pin: Cs, Ca, the
OTA's gate and the open top-plate switch. Each current over the voltage across its branch gives that
branch's capacitance a side, and beta = Ca / (Cs + Ca + Cgate + Cswitch) is the feedback factor that
the stage sees. With the plain OTA the gate carried 750 to 860 fF at 100 kHz, nearly three times the
pair's own gate and overlap capacitance, because the fold nodes followed the inputs and multiplied
the gate-drain capacitance (runs/input_capacitance.md). With the boosters holding the fold nodes it
carries 533 fF and beta is 0.096 at ss and 85 C (runs/booster_study.md). tests/test_input_cap.py
compares beta with the gain error of a small step of the same loop and ota_ac's DC gain.

#### Booster bench

A booster's loop closes inside ota_fc, so benches/booster.sp holds ota_fc_probed, a copy that
`python3 -m gumdrop_cells.stage` writes to build/benches/ota_fc_probed.cdl with each booster's output
(bNODE) and the cascode gate that it drives (gNODE) brought out as two ports. The bench joins each pair
through a Tian probe and opens one booster at a time, with loop_gain's network, DC paths and
operating-point check. For each held node (fn, fp, sn, sp) it prints booster_NODE_dc_gain_db (at
10 kHz), booster_NODE_unity_hz, booster_NODE_phase_margin_deg and booster_NODE_error_mv (the node
against its reference). It also prints each booster device's headroom, as its margin over saturation
(|vds| - |vdss|, booster_NODE_mDEVICE_sat_margin_mv) and as its drain-source voltage over its
saturation voltage (booster_NODE_mDEVICE_vds_over_vdsat), with the least of each as
booster_sat_margin_min_mv and booster_headroom_min, and the main
loop's main_unity_hz, main_phase_margin_deg and main_second_pole_hz, the latter being the second pole
of a two-pole loop with the same crossover and margin. The bench runs on the schematic only (`signoff
sim signoff/residue_stage.toml booster --schematic`), because the probed copy is no cell and the
margins read device operating points. After extraction the residue waveform stands in for it.
tests/test_booster_bench.py compares the phase margin of the booster on sn with a hand estimate from
the same operating point, and the headroom of each booster's tail with vds from its node voltages over
2 id / gm from the same run.

#### Swing bench

benches/swing.sp holds ota_fc and ota_bias at DC with the differential output held at -0.4, 0 and
+0.4 V by an ideal bench loop and the common mode by the bounded amplifier of the other OTA benches.
At each target (suffixes _neg, _mid, _pos) it prints every main device's drain-source voltage over its
saturation voltage (swing_mN_vds_over_vdsat), ota_bias's M15 and M16, cmfb - vbsink and vdd - vrefp,
and the least ratio of ota_fc's devices at each target and over all three (swing_headroom_min). M1,
the lower device of the tail's self-cascode, works below saturation by design and is printed but left
out of the least. It runs on the schematic only; `make swing-corners` records it in
runs/swing_corners.md. tests/test_swing_bench.py compares the ratios of M7, M8 and M13 with vds from
their node voltages over 2 id / gm from the same run.

### Figures on the schematic

From `make ota-corners` (signoff sim on the schematic at each corner, runs/ota_schematic_corners.md):

| Row | Limit | Worst | Where |
|---|---|---|---|
| dc_gain | at least 55 dB | 68.2 dB | ff, 85 C |
| phase_margin | at least 55 deg | 71.6 deg | ss, 0 C |
| cm_phase_margin | at least 45 deg | 87.2 deg | ss, 0 C |
| offset_sigma | at most 2.5 mV | 1.18 mV | ff, 85 C |

The stretch row dc_gain_stretch (66 dB) is met too, and psrr (50 dB) is missed at 30.0 to 32.2 dB.
The boosters' own loops are in runs/booster_corners.md (`make booster-corners`). The plain OTA's DC
gain was 57.7 dB at worst, and with its input width divided by 4 it kept 55.5 dB or more
(runs/quartered_pair_figures.md, made by `make quartered-pair` before the boosters).

Each bench's figure is compared once with a hand calculation or a second simulation in
tests/test_ota_benches.py: the DC gain with gm times the output resistance from the bench's own
operating point (with the division of the signal current at the fold node), the phase margins and
unity frequencies with two-pole estimates (the fold node's pole against the load, and the sink node's
pole against the common-mode load), the offset sigma of 40 samples with the kit's threshold and
current-factor mismatch of the pair, the folding sources and the sinks, referred to the input through
their gm, and psrr_db with two transients of 1 MHz, one on the DAC plates and one on vdd. The
common-mode estimate holds only with the four bias nets held by 1 F, because they move with the
output common mode (finding O5 of doc/design_review.rst). `make test` lists that case as a miss.

## Clocks, switches and the CMFB

clock_gen turns the 50 MHz clk (high = sample) into p1, p1e and p2 with their complements. Two NAND
gates form a latch. NAND A takes clk and the inverse of p2, NAND B the inverse of clk and the inverse
of p1, so neither half starts until the other half's true output has fallen. Each NAND output runs
down a chain of small inverters (0.5 um and 1 um wide, 0.13 um long). A phase is driven from one
chain node through a predriver and a driver, and its complement from the next node, so the
complement lags by one small stage. p1e is taken six stages ahead of p1 (advance_pairs = 3), so the
top-plate switches open before the input switches. The chain length, the advance and every size are
in the [clocks] table of design/residue_stage.toml.

benches/clocks.sp loads each phase with the gates of exactly the switches that it drives in the
stage, with their channels at the levels they pass, and writes the waveform to clocks.txt. Its post
command, `python3 -m gumdrop_cells.stage.clocks --from-ns 40`, measures the periods after the first
two:

| Figure | Meaning |
|---|---|
| clock_gap_ns | least time, over every change of phase, from the last edge that turns a switch of the old phase off to the first edge that turns a switch of the new phase on, at vdd/2; an overlap is negative |
| p1e_advance_ns | least time from the later of p1e's fall and p1eb's rise to the earlier of p1's fall and p1b's rise; negative when the top-plate switches open last |
| p1_duty, p2_duty | mean time that p1 or p2 stays above vdd/2, over the clock period |
| slowest_edge_ns | longest 20 to 80 % transition of any phase or complement |

A phase that stops switching, a missing column or a garbled line stops the command with the reason
and no figure. The clock_gap row itself is read by the residue bench on the stage's own clock nets.
`python3 -m gumdrop_cells.stage.clockcheck` runs the bench once at tt on the schematics in cells/ and
fails when p1e does not fall before p1 or when the phases overlap. It is the command of the fault
clock_p1e_after_p1, whose patch exchanges the chain nodes of the p1e and p1 drivers.

| Corner (`make clock-corners`, runs/clock_corners.md) | clock_gap_ns | p1e_advance_ns | p2_duty |
|---|---|---|---|
| ff, 0 C | 0.242 | 0.171 | 0.469 |
| tt, 0 C | 0.300 | 0.211 | 0.462 |
| ss, 85 C | 0.380 | 0.272 | 0.452 |

The switches are transmission gates of 0.13 um, one cell a size, each made from the [switches] table.
Each is sized so that its largest on-resistance over the levels it passes, times the capacitance it
drives, stays under 0.13 ns, a tenth of the settling time constant. Cold is the worst temperature at
every corner, so the sizes are set at ss and 0 C.

| Switch | Phase | Joins | Levels (V) | Drives | NMOS, PMOS (um) | RC at ss, 0 C (ns) |
|---|---|---|---|---|---|---|
| sw_input | p1 | input to the Cs bottom plates | 0.4 to 0.8 | Cs | 60, 60 | 0.106 |
| sw_dac | p2 | DAC level to the Cs bottom plates | 0.45 to 0.75 | Cs | 60, 60 | 0.106 |
| sw_top | p1e | summing node to vcmi | 0.7 to 0.8 | Cs, Ca, 30 fF and the OTA input | 12, 120 | 0.102 |
| sw_ca_reset | p1 | Ca's bottom plate to vcm | 0.55 to 0.65 | Ca | 14, 18 | 0.105 |
| sw_ca_connect | p2 | Ca's bottom plate to the opposite output | 0.4 to 0.8 | Ca | 14, 18 | 0.105 |
| sw_out_reset | p1 | output to vcm | 0.4 to 0.8 | Ca, Cc, Cr and 100 fF | 32, 40 | 0.108 |
| sw_cmfb | p1, p2 | Cr to vcm and vbsink, then to the output and cmfb | 0.4 to 0.8 | Cr | 4, 5 | 0.103 |

Ca's bottom plate is held at vcm during p1 and joins its output through sw_ca_connect during p2, so
the output reset and the Ca reset are separate switches. The top-plate switch passes only 0.7 to
0.8 V, where the NMOS barely conducts at ss, so it is almost all PMOS. Open, it puts 69 fF on each
summing node (top_open_ff of switch_ron), more than the 30 fF of the budget (finding C1 of
doc/design_review.rst). benches/switch_ron.sp prints ron_KIND_ohm and rc_KIND_ns for every kind,
reading each capacitance from cap_cmim instances and the OTA's sample-phase input capacitance from
ota_fc in the same deck. runs/switch_corners.md gives every corner (`make switch-corners`), and
runs/switch_ron.md how the sizes were chosen.

Each kind of figure is compared once with a second calculation. tests/test_switches.py compares the
input switch's resistance at 0.6 V with 10 mV over the two devices' drain currents, each measured
alone, top_open_ff with the junction and overlap capacitance of both devices from the operating point,
and cin_sample_ff with the input device's gate and overlap capacitance. tests/test_clocks.py compares
the gap that two more chain stages add with two inverter delays from a run of one chain inverter
with its own load, and reads every clock figure from drawn waveforms with known edges.

cmfb_sc is the switched-capacitor CMFB. Cc joins each sense net to cmfb at all times. During p1
each Cr holds vcm on its lower plate and vbsink, the nominal cmfb level that ota_bias makes, on its
upper plate. During p2 it lies beside Cc. The units are the 4 um cap_cmim of cap_cmfb. The sense ties
are the ports sensep and sensen, which the stage joins to voutp and voutn. Opening a tie leaves the
freed Cc plate with a DC path through the diffusion of the p2 switch of its Cr, so the simulation
stays defined and the output common-mode row fails instead.

## The residue stage

residue_stage is the MDAC of the architecture, generated by `python3 -m gumdrop_cells.stage` like
the other stage cells. It holds cap_array for Cs (8 units a side) and Ca (2 units), ota_fc with
ota_bias, clock_gen, one transmission gate for each switch of each side, and cmfb_sc with its sense
ties on voutp and voutn. Each side is named by its output: the summing node sump carries Csp, which
samples vinp, and Cap, which returns from voutp in p2, so sump is the OTA's inverting input and
voutp - voutn = 4 (vin - vda). The clock nets p1, p1b, p1e, p1eb, p2 and p2b are the nets that the
layout will label in its top cell.

benches/residue.sp clocks the stage at 50 MHz with one DAC code (N = 3, vda = 0.3 V) throughout.
Forty warm-up cycles sample vin = vda while the switched CMFB settles from the operating point, and
the last of them is the zero-residue cycle. Then come vin = 0.4 V (residue +0.4 V), vin = 0.2 V
(-0.4 V), and vin = 0.4 V again with clk held low for a whole period more, so that amplify phase
lasts 1.5 periods and its residue at the end is the final value. The load is 450 fF of cap_cmim a
side, joined to the outputs by ideal bench switches of 250 ohm, without the capacitance of the next
stage's sw_input, on the stage's own p2, and precharged on p1 to 0.3 V opposite to the residue. The
bench writes its waveform to residue.txt, and its post command,
`python3 -m gumdrop_cells.stage.residue`, prints the rows:

| Figure | Meaning |
|---|---|
| settling_error_pct | residue 8 ns after p2 rises on the positive cycle against the final value, magnitude |
| gain_error_pct | the worse of the slopes from zero residue to +0.4 V and to -0.4 V against 4, magnitude |
| supply_current_ma | mean vdd current over the positive cycle's clock period, plus the 20 uA of ibias |
| output_cm_error_mv | output common mode against vcm at the end of the positive cycle, magnitude |
| clock_gap_ns | as the clocks bench measures it, on the stage's clock nets |
| stage_gain | slope from -0.4 V to +0.4 V of residue, signed |
| stage_offset_mv | residue of the zero-residue cycle divided by 4, signed |
| residue_4ns_pct to residue_8ns_pct | residue 4, 5, 6, 7 and 8 ns after p2 rises in the long phase against the final value, signed, for information |
| doublet_pct, doublet_at_ns | the largest departure from the final value between 12 and 20 ns of the long phase, and when it occurs |

Each residue is read where clk rises to end p2, before any amplify-phase switch starts to open. A
run whose output common mode lies outside 0.4 to 0.8 V at the end of a measured cycle prints "wrong
operating point" and no figure, and a missing cycle, column or number stops the command with the
reason.

On the schematic, with these ideal load switches, the stage meets every row at every corner
(runs/residue_corners.md, `make residue-corners`): gain_error 0.555 %, settling_error 0.169 %,
output_cm_error 8.5 mV, supply_current 1.72 mA and clock_gap 0.25 ns at worst, and the doublet stays
under 0.095 %. The stretch row gain_error_stretch (0.5 %) is missed at 85 C. With the next stage's
own sw_input and sw_dac in place of the bench switches, settling_error is missed at 85 C at tt, ss
and ff, and gain_error at 85 C at tt and ss once cap_array is extracted. With mismatch the output
common mode is 22.4 mV at worst in the 8 samples that signoff gives at ff and 85 C
(signoff/mismatch.toml, runs/mismatch.md). Other samples exceed 30 mV, so four of ten sink units on
cmfb narrow the spread but do not hold every sample within 30 mV.
runs/boosted_ota.md records how the boosters were sized and sets the plain folded cascode of the same
sizes beside them, and runs/booster_study.md what each pair of boosters is worth. One residue run
takes about 3 minutes.

The bench reads only the stage's pins and the clock nets that the layout will label, because signoff
will run it on the extracted stage, where devices are renumbered. The least current through each
fold cascode in p2 is read from a copy of the deck that `python3 -m gumdrop_cells.stage` writes to
build/benches/residue_fold.sp with the cascodes probed; `make fold-current` runs it at every corner
into runs/fold_current.md.

tests/test_residue.py measures drawn waveforms with known residues, currents and edges.
tests/test_residue_bench.py runs the bench at tt and 27 C and compares each kind of figure with a
second calculation: the settling error with the decay of two poles at loop_gain's crossover and
phase margin (a listed miss with the boosted OTA, design review B6), the static gain error of the long phase with 1 / (A beta) from loop_gain at 100 kHz,
the supply current with the OTA's and bias's branch currents at the operating point plus the clock
generator's mean current on the clocks bench, stage_offset_mv of a planted skew of the pair with the
offset bench through the feedback factor, and stage_gain with one Cs unit added to or removed from
one side.

The faults cs_unit_removed (one Csp unit removed from cap_array's schematic), cmfb_sense_open
(voutp's sense tie opened) and booster_disabled (the PMOS cascodes' gates moved from the fold-node
boosters to vbfoldc) are planted on the schematic, and signoff catches them by the gain error, output
common-mode and gain error rows.

### Start-up

benches/startup.sp ramps vdd, ibias and every bench level from zero over 1 us with clk held low, then
clocks the stage at 50 MHz for 24 cycles with one full-residue input (vin = 0.4 V against vda = 0.3 V,
residue +0.4 V) and the next stage's load precharged to 0.3 V opposite to it; the last amplify phase
lasts 1.5 periods, and its residue at the end is the final value. Its post command, `python3 -m
gumdrop_cells.stage.startup`, judges the last two ordinary cycles where clk rises to end p2, because
in p1 the reset switches hold the outputs whatever the loop does:

| Criterion | Figure when met |
|---|---|
| residue within 0.5 % of the final value | startup_residue_pct |
| output common mode within 30 mV of vcm | startup_cm_error_mv |
| fn and fp within 20 mV of vrefp, sn and sp within 20 mV of vrefn | startup_held_error_mv |

It also prints startup_final_residue_v. A run that misses any criterion prints "startup miss:" and
each criterion that failed, with its value and cycle, and no figure, and signoff sim then exits with 1.
The held nodes are nets inside ota_fc, so the bench runs on the schematic only; `make startup`, part
of `make check`, runs it at tt, ss and ff, 0 and 85 C (six runs side by side, about 3 minutes), and
`make startup-corners` records the same runs in runs/startup_corners.md. The faults
startup_booster_railed (the output of the booster on sn and the cascode gate it drives tied to vdd)
and startup_cmfb_low (the OTA's cmfb input tied to vss) are caught by its misses at tt.
tests/test_startup.py judges drawn waveforms: a residue 0.51 % and 0.49 % off, a common mode 31 and
29 mV off and a held node 21 and 19 mV off, in either of the last two cycles, and truncated, missing
and garbled waveforms, which fail.

### Crossings and mismatch

signoff/crossings.toml includes the stage's configuration, with its locked limits, and adds the
corners of "Gumdrop-cells: architecture", section "Crossing runs": ss_low (ss, cap wcs, 1.14 V),
ff_low (ff, cap bcs, 1.14 V), ss_capbcs and ff_capwcs (the capacitors against the transistors, 1.2 V)
and ff_high (ff, cap bcs, 1.26 V, the fastest clocks). It is run with signoff sim only, never with
signoff run. `make low-supply` runs the residue bench (runs/low_supply_rows.md) and the start-up,
booster and swing benches (runs/low_supply_benches.md) at ss_low and ff_low, 0 and 85 C, and
runs/low_supply.md sums them up; `make crossings` runs the residue bench at the other three
(runs/crossings.md). signoff/mismatch.toml adds output_cm_error_mismatch, the output common-mode
error in each of 8 mismatch samples at ff and 85 C, which the locked row judges at the nominal point
only (runs/mismatch.md).

## Layout check

`python3 -m gumdrop_cells.layoutcheck GDS INTENT` traces the nets of the GDS with klayout.db, from
poly and diffusion up to TopMetal2, including MIM and Vmim for capacitor top plates. It finds each
MOS gate and each MIM, and gives every unit to the group whose terminal nets it carries (gate, drain
and source, or top and bottom plate). Membership never comes from the intent file. The check prints
each group's unit count and centroid and fails when:

- a count differs from the intent file;
- the centroids of a matched set differ by more than one grid step (0.005 um);
- a unit of a matched set differs from the set's most common size by any amount (gate length and
  width of a finger, width and length of a MIM), named by its group and place;
- a dummy is missing, differs in size from the unit its neighbour is matched to, or stands off one
  finger pitch (or the array's pitch) from it (named, with its place);
- the capacitor units do not fill a whole grid whose outer rows and columns are dummies, or a unit
  stands off the grid that most units agree on (one finding, with its offset);
- a ring is open, narrowed, missing a segment, or has a side without contacts.

The check reads no wiring capacitance. A change of wiring, such as a removed shield line, shows in
`make matched-cap` on the extracted netlists, and the fault shield_line_removed plants one in
pair_cc_n, extracts it again with `signoff extract` and runs `python3 -m gumdrop_cells.netcap` on it.

The intent file names its generator, and a file with an unknown key or without a section of its
generator stops the check with exit 2.

## Placing cells side by side

Every cell has a boundary on prBoundary (189/4). Each layer keeps half of its spacing rule inside it,
using the rule for shapes on different nets, so any two cells may be placed boundary to boundary in any
order and either flip. The least distance between the outermost shapes of two neighbours follows.

| Neighbours | Outermost layers | Least gap |
|---|---|---|
| ptap beside ptap | pSD, pSD | 0.31 um (pSD.b) |
| ntap beside ptap | nBuLay of the ntap1 PCell, pSD | 1.755 um (NBL.c half and pSD.b half) |
| ntap beside ntap | nBuLay, nBuLay | 3.2 um (NBL.c) |

The cell pitch is therefore the cell's own boundary width. primitives_abutted holds each kind of
neighbour, in both orders and flips, and passes signoff's DRC, LVS and extraction. The mirrors and
the capacitor cells have a substrate-tap ring outermost, as the pairs do, and the same margins on
their upper metals. They are not in primitives_abutted, because its Metal3 rails would cross the
array's Metal3 lines.

## Commands

The main job, on a fresh machine, from the project's root:

    make

`make` makes a virtual environment in build/venv with the Python packages of pyproject.toml, so two
clones on one machine never share an install, and runs every project command from it. The venv is
made from Python 3.11, which make takes as `python3.11` from PATH, or from the interpreter given with
`make PYTHON311=/path/to/python3.11`. make checks the interpreter's version before it makes anything
and stops with a message naming the interpreter when it is missing or is not 3.11. A build/venv made
by another interpreter (for instance by a plain `python3` of 3.13) is made again, so no `make clean`
is needed after such a try. It draws every
layout into build/gds, writes the schematics and intent files into build/cells, and runs
`signoff run signoff/residue_stage.toml`. `make cells` copies the generated schematics and intent
files over the committed ones in cells/, which is needed after a change of size.

Twelve studies on the schematic run outside CI and rewrite their records in runs/: `make ota-corners`
(every OTA bench at every corner and temperature), `make residue-corners` (the residue bench
likewise), `make booster-corners` (the booster bench at every corner, 0 and 85 C), `make
startup-corners` (the start-up bench likewise), `make swing-corners` (the swing bench likewise),
`make low-supply` (the residue, start-up, booster and swing benches at 1.14 V, from
signoff/crossings.toml), `make crossings` (the residue bench at the capacitor crossings and at
1.26 V), `make
fold-current` (the least fold-cascode current and the peak pull-down current in p2, from the
schematic-only copy of the residue deck), `make clock-corners` and `make switch-corners` (the clocks
and switch_ron benches at every corner, 0 and 85 C), `make pair-choice` (the NMOS and PMOS pairs of
the plain OTA at ss and 0 C) and `make quartered-pair` (ota_ac with the input width divided by 4;
its committed record was made on the plain OTA, before the boosters). One bench
runs on the schematic with `signoff sim signoff/residue_stage.toml BENCH --schematic --corner tt`; a
bench that no row reads runs at 27 C unless `--at temp=0,85` is given.

The test command is

    make check

It builds, runs pytest, the layout check and the kit's KLayout LVS deck on every cell, the whole
sign-off run, the start-up bench at every corner on the schematic (`make startup`), the
matched-capacitance measurement and the tests of the extracted netlists
(`make extracted`), then prints the open items of signoff/pending.

`bash .ci/run` is the CI job. It installs the Debian packages make, patch, rsync, python3.11 and
python3.11-venv with apt where dpkg does not list them, and nothing else system-wide. It puts
/usr/local/bin, where this machine keeps KLayout, Magic, netgen, ngspice and signoff, on PATH (a
plain system PATH leaves it out), stops if one of these five is missing, sets HOME to an empty
folder and calls `make check`. make then installs the Python packages of pyproject.toml, with their
test extras, from PyPI into build/venv.

## Sign-off

The project needs the `signoff` command on the machine. It runs the kit's KLayout DRC deck, LVS with
Magic and netgen, extraction, the testbenches at every corner, and the planted faults, against the
locked specification in signoff/residue_stage.limits.toml. Its last line is the verdict. Only
`SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failing item stands in
signoff/pending, with its reason, and that nothing else failed. Any other verdict fails the build.

The kit's own KLayout LVS deck is not part of signoff, so `make kit-lvs` runs it (deep mode) on every
cell and fails unless it reports a match.

## Where the code lives

Every cell starts from a table of sizes, and a generator turns the table into the cell's views.

| Part | Primitives | Stage cells |
|---|---|---|
| Sizes | design/library.toml, one table a cell, naming its generator | design/residue_stage.toml |
| Size checks | gumdrop_cells/primitives/params.py | gumdrop_cells/stage/design.py |
| Layout generator | gumdrop_cells/primitives/generators.py, which maps each generator to its function in cells.py (pair, ringed_device), mirror.py (mirror_cascode), caparray.py (cap_array, cap_row) or abutted.py (abutted) | none yet |
| Drawing helpers | draw.py (the Canvas and the kit's PCells), row.py and rings.py in gumdrop_cells/primitives/ | none yet |
| Schematic writer | cdl and cdl_assembly in gumdrop_cells/primitives/views.py | one function a cell in gumdrop_cells/stage/schematic.py, listed in its CELLS |
| Intent file writer | intent in gumdrop_cells/primitives/views.py | none |
| Command | `python3 -m gumdrop_cells.primitives`, which runs scripts/build_primitives.py under KLayout | `python3 -m gumdrop_cells.stage` |
| Built views | build/gds/CELL.gds, build/cells/CELL.cdl and build/cells/CELL.intent.toml | build/cells/CELL.cdl |
| Committed views | cells/CELL.cdl and cells/CELL.intent.toml | cells/CELL.cdl |

Both commands print their options, the defaults and the cells they can build with `--help`.

The testbenches are the ngspice decks in benches/, and each is a [[bench]] entry of
signoff/residue_stage.toml. The residue and clocks benches have post commands in gumdrop_cells/stage/
(residue.py and clocks.py) that measure the waveform that the deck wrote. signoff/residue_stage.toml
also lists the cells that signoff judges, the committed views that it compares with the built ones,
and the planted faults. The rows and corners come from the locked signoff/residue_stage.limits.toml,
which is never edited here.

## Adding a cell

A new primitive gets a table in design/library.toml. When no generator fits, its drawing function
returns a Canvas and a Description as build_device_row in cells.py does. The function is added to
BUILDERS in generators.py, and its name and parameter checks to GENERATORS and OWN_CHECKS in
params.py. Then:

1. Add the name to PRIMITIVES in the Makefile, so that `make` draws it and `make check` runs the
   layout check and the kit's LVS on it. An assembly such as primitives_abutted goes to CELLS instead,
   because it has no intent file and the layout check judges primitives only.
2. Add the name to the cells list of [library] in signoff/residue_stage.toml, which gives it DRC,
   LVS and extraction with the defaults of that table. A [[cell]] entry is needed only for a value of
   its own, such as parasitics = "c" for a cell without MOS devices, where Magic's resistance
   extraction can fail.
3. Run `make cells` and commit the new files in cells/. The [[rebuilt]] entries compare every
   cells/*.cdl and cells/*.intent.toml with the file just built under build/cells, so a view that was
   not copied fails the sign-off.

A new stage cell is a function in gumdrop_cells/stage/schematic.py that takes the Design and returns
the CDL text, and it is listed in CELLS there. Its sizes go in design/residue_stage.toml and are read
and checked in design.py. Its name goes to STAGE in the Makefile, and it gets a [[cell]] entry with
layout = "" in signoff/residue_stage.toml until it is laid out. `make cells` copies its schematic to
cells/ as above.

A new testbench is a deck in benches/ and a [[bench]] entry with its name, its deck and, when a script
measures the waveform, its post command. The deck instantiates the cells by name and prints each
figure as "name = number", and signoff supplies the models, the temperature and the cells' netlists.
The rows that judge the figures are in the locked limits file, so a new bench starts with no row, as
switch_ron has.

## Drawing a cell from a script

The generators place the kit's PCells of the SG13_dev library, which KLayout itself loads from the
kit through KLAYOUT_PATH. The klayout package of a plain Python has no such library, so a script
that calls a generator must run under `klayout -zz -r`, with its parameters passed by -rd. A
generator run outside KLayout stops with a message that names `klayout -zz -r`. KLayout's Python
ignores PYTHONPATH, so the script puts the project on sys.path itself.

This script, saved as pair8.py, draws an NMOS pair of 8 fingers a device with its schematic and
intent file:

```python
import sys
from pathlib import Path

sys.path.insert(0, root)

from gumdrop_cells.primitives.generators import build
from gumdrop_cells.primitives.params import cell_parameters
from gumdrop_cells.primitives.views import cdl, intent

parameters = cell_parameters("pair8_n", {"generator": "pair", "device": "nmos", "w": 1.0, "l": 0.5, "fingers": 8})
canvas, description = build(parameters)
canvas.write(Path(out, "pair8_n.gds"))
Path(out, "pair8_n.cdl").write_text(cdl(description))
Path(out, "pair8_n.intent.toml").write_text(intent(description))
```

From the project's root, it runs and its layout is checked with

    mkdir -p build/example
    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -rd root=$PWD -rd out=build/example -r pair8.py
    build/venv/bin/python -m gumdrop_cells.layoutcheck build/example/pair8_n.gds build/example/pair8_n.intent.toml

and the check ends with `layout check pair8_n: PASS`. cell_parameters applies the same checks as the
library table. scripts/build_primitives.py is the full version that the primitives command runs.

## Running one testbench

While a design changes, one bench runs on its own, here ota_ac at the typical corner:

    signoff sim signoff/residue_stage.toml ota_ac --schematic --corner tt

It takes about 2 s and prints every figure of each run, then each row that reads them:

    ota_ac tt temp=0: output_cm_v=0.60035, input_cm_v=0.74886, cmfb_offset_mv=4.3301, dc_gain_db=60.224
    ota_ac tt temp=85: output_cm_v=0.60032, input_cm_v=0.74862, cmfb_offset_mv=1.8319, dc_gain_db=57.813
    row dc_gain, met on the schematic: 57.81301 dB (at least 55) at tt temp=85; 2 values from 57.813 to 60.224
    row dc_gain_stretch, missed on the schematic: 57.81301 dB (at least 66) at tt temp=85; 2 values from 57.813 to 60.224, 2 outside
    Not a sign-off. Schematic of ota_bias, ota_fc; runs in build/signoff/residue_stage.sim.ota_ac/spec

The bench runs at 0 and 85 C because its rows ask for both temperatures. dc_gain_stretch is a stretch
row, which is printed and gates nothing. `--schematic` keeps every cell on its schematic, where a
drawn cell would otherwise be simulated from its extracted netlist. `--corner` takes corners
separated by commas, `--at NAME=VALUES` sets vdd, the temperature or a parameter (commas make a
sweep), and `--samples N` sets the mismatch samples of the rows that have them. The decks, logs and tables stay in
build/signoff/residue_stage.sim.BENCH/. The clocks bench takes about 50 s and the residue bench about
155 s. Their post commands run python3 from the project's root, and the Makefile puts build/venv/bin
first on PATH for this, which a run by hand can copy:

    PATH=$PWD/build/venv/bin:$PATH signoff sim signoff/residue_stage.toml clocks --schematic --corner tt

## Tools

KLayout 0.30 (with the kit's PCells through KLAYOUT_PATH), Magic, netgen, ngspice 45, Python 3.11, and
the IHP SG13G2 kit under PDK_ROOT.
