# The gain-boosted OTA on the schematic

ota_fc now holds a booster on each of its four cascodes. booster_p holds each fold node (fn, fp) at
vrefp by driving its PMOS cascode's gate, and booster_n holds each NMOS cascode's source (sn, sp) at
vrefn. Both references come from ota_bias: vrefp is the drain of the fold replica and vrefn the drain
of the sink replica, so each held node sits where its replica says the device wants it. cmfb drives
two of the ten sink units a side (k = 1/5), and the other eight take vbsink. Every figure below is on
the schematic, with the 40-cycle residue bench and its precharged load, unless a run is named.

Since this record, cmfb drives four of the ten units (k = 2/5), because with two the output common
mode missed 30 mV in three of eight mismatch samples; runs/mismatch.md sets both designs side by
side, and runs/residue_corners.md, runs/ota_schematic_corners.md and runs/low_supply.md hold the
figures of the design now. The figures below are those of k = 1/5.

## Where it stands

| Row | Limit | Boosted OTA, worst | Where | Plain OTA of the same sizes, worst | Landed plain OTA (e76e79c), worst |
|---|---|---|---|---|---|
| gain_error | 1.5 % | 0.490 % | ss, 85 C | 7.13 % (ss, 85 C) | 5.93 % (ss, 85 C) |
| settling_error | 0.5 % | 0.078 % | ss, 85 C | 1.40 % (ss, 85 C) | 4.90 % (ss, 85 C) |
| dc_gain | 55 dB | 68.2 dB | ff, 85 C | 45.5 dB (ss, 85 C) | 57.7 dB (ss, 85 C) |
| phase_margin | 55 deg | 71.6 deg | ss, 0 C | 85.7 deg (ss, 0 C) | 71.4 deg |
| cm_phase_margin | 45 deg | 88.2 deg | ss, 0 C | 93.7 deg (ss, 0 C) | 74.3 deg |
| offset_sigma | 2.5 mV | 1.20 mV | ff, 85 C | not run | 0.77 mV |
| output_cm_error | 30 mV | 23.0 mV | ff, 85 C | 33.4 mV (ff, 85 C) | 7.1 mV |
| supply_current | 2.5 mA | 1.72 mA | ff, 0 C | 1.37 mA (ff, 85 C) | 0.96 mA |
| clock_gap | 0.1 ns | 0.250 ns | ff, 0 C | not read | 0.250 ns |
| doublet (12 to 20 ns) | 0.1 % (architecture) | 0.059 % | ss, 0 C | 0.299 % (ff, 0 C) | not printed then |

The boosted column comes from `make ota-corners` and `make residue-corners`, which run `signoff sim
signoff/residue_stage.toml BENCH --schematic` at every corner (runs/ota_schematic_corners.md,
runs/residue_corners.md). The stretch rows gain_error_stretch (0.5 %) and dc_gain_stretch (66 dB)
are met too, at 0.490 % and 68.2 dB at worst, and psrr (50 dB) is missed at 30.3 to 33.3 dB, as it
was with the plain OTA (31 to 34 dB). The plain column is
the same design file with `boosted = false`, rendered by `python3 -m gumdrop_cells.stage` in a copy
of the project (without the booster cells and bench in its signoff configuration) and run there with
`signoff sim signoff/residue_stage.toml BENCH --schematic` for residue, ota_ac and loop_gain only. The landed column is the record of runs/residue_corners.md and
runs/ota_schematic_corners.md as they stood at e76e79c.

The boosters' own loops come from `make booster-corners` (runs/booster_corners.md), which runs the
booster bench on the schematic at every corner and temperature:

| Figure | booster_p (fn, fp) | booster_n (sn, sp) |
|---|---|---|
| DC loop gain | 18.5 to 22.7 dB | 25.4 to 27.5 dB |
| unity frequency | 124 to 178 MHz | 160 to 236 MHz |
| phase margin | 73.6 deg or more | 62.7 deg or more (ff, 0 C) |
| held node against its reference | 7.4 to 11.5 mV above | 6.1 to 8.5 mV below |
| tail's margin over saturation | -121 mV (ss, 85 C) to +43 mV | -58 mV (ss, 0 C) to +143 mV |

The main loop crosses at 85 to 113 MHz, and its second pole lies at 302 to 368 MHz, so each booster's
unity frequency sits between them, as the architecture asks. The least fold-cascode current and the
pull-down peak in p2 are in runs/fold_current.md (`make fold-current`).

## How it was reached

The boosters were sized by hand and by a short grid, each step run on a copy of the residue bench
with 12 warm-up cycles and inner nodes written out (fold nodes, held nodes, booster outputs, cmfb,
summing nodes), at tt 0 C, ss 85 C, ff 0 C and ff 85 C. The scripts of those steps were scratch work
and are not kept; the committed design was then run with the project's own benches as above.

1. booster_n first drove the NMOS cascode's gate straight from a PMOS pair. A PMOS drain stays in
   saturation only up to its gate plus |Vtp|, about 0.6 V with its gate at sn, while the cascode
   wants 0.55 to 0.65 V, so the booster sat at its rail and sn drifted 40 to 100 mV off vrefn. A PMOS
   follower after the pair needed 0.5 to 0.64 V of Vsg with its well on vdd and still left the
   pair's output at 30 to 60 mV. booster_n is now the mirror image of booster_p: PMOS followers, in
   wells tied to their sources, lift sn and vrefn by about 0.4 V before the PMOS pair, whose NMOS
   mirror drives the gate directly.
2. booster_p's NMOS pair behind its followers went into triode at ff, 85 C when both were wide
   (booster gain of 2), because its source rises as every Vgs falls with temperature. A narrow pair
   (W/L of 2, near 0.5 V of Vgs) keeps it saturated at every corner, at the price of its tail's
   margin at ss, which stays out of saturation by up to 0.12 V (runs/booster_corners.md).
3. The first residue run gave 7.7 to 9.9 % of gain error and a 10 % overshoot that decayed over
   20 ns. The fold nodes fell 0.15 V while the pair slewed, and booster_p, which drove 0.3 pF of
   cascode gate from 10 uA a side (unity near 50 MHz), took the whole amplify phase to recover. The
   cascodes went to L = 0.3 um with about a third of their gate area, and booster_p to two units.
4. Four more units of sink a side (160 uA) shortened the slewing. With six units the least
   fold-cascode current in p2 had been 19.7 % of its bias at ss, 0 C (scripts/fold_current.py on
   that intermediate design).
5. A grid of 18 candidates over booster_p's and booster_n's tail units, both compensation
   capacitors and the PMOS cascode's width (seed 1) gave one candidate within every limit at the four
   corners: 0.44 % of settling error at worst and 0.10 % of doublet at ss, 85 C.
6. booster_n's phase margin was 38 deg, because its followers drove 20 um2 of pair gate and its
   mirror's diode was slow. A shorter pair and mirror and a 10 um square compensation capacitor
   brought it to 63 deg at tt and 27 C on that intermediate design (unity 206 MHz against the main
   loop's second pole of 357 MHz).
7. The next steps were at 85 C, where the main loop crosses lowest. Four more tail units (640 uA)
   cut the settling error at ss, 85 C from 0.69 to 0.10 %, but the doublet rose to 0.26 % at ff,
   85 C: in the long amplify phase the output common mode climbed 60 mV and pushed the higher output
   toward its cascode's edge. Sinks of half the length cut the gate capacitance that cmfb drives
   fourfold, and cmfb driving two sink units of eight in place of four let the common-mode loop
   settle within the phase.
8. The pull-down that the OTA gives the falling output at ff, 0 C peaked at 142 uA against sinks of
   160 uA, 1.13 times, where the architecture asks for 1.3 (a copy of the fold-current deck with the
   NMOS cascodes probed too, run once). Ten sink units a side alone slowed the settling at ss, 85 C
   to 0.57 %, because the folding sources grew with them; ten sink units with a tail of 720 uA gave
   0.078 % of settling error at ss, 85 C, and that is the committed design. `make fold-current`, whose
   deck now probes the NMOS cascodes too, gives 1.34 times at ff, 0 C and 1.75 at ff, 85 C; at tt and
   ss, 0 C, outside the architecture's condition, it is 1.27 and 1.28 (runs/fold_current.md). The
   least fold-cascode current in p2 stays at 27 % of its bias or more.
   The output common-mode error grew to 23.0 mV against 30 mV, as the 1/k budget says it must.

Three tries made it worse and were dropped: larger compensation capacitors on both boosters
(settling 4.2 % at ss, 85 C), cmfb on every sink unit (doublet 0.32 % at ff, 85 C) and a wider PMOS
cascode (doublet 0.16 % at ss, 85 C). Lifting vrefp by a wider
fold-cascode diode put the folding sources in triode and gave 2.9 % of settling error at ss, 85 C.

## The operating point that the offset bench found

One mismatch sample of the first full offset run (tt, 85 C, sample 8) printed a wrong operating
point with the outputs at 7 mV. The bench's ideal common-mode amplifier had driven cmfb to -312 V,
which no circuit in the stage can do, and ngspice settled on a state that needs it. Stopping the
amplifier at the rails mended that sample (-0.49 mV) but gave loop_gain at ff, 85 C a wrong operating
point with the outputs at 0.19 V: through 1 Gohm an amplifier held at 0 V could not outdrive the
switches' leakage, which held cmfb at 0.32 V. The amplifier of every OTA bench now stops 2 V beyond
the rails, and both cases read right (-0.49 mV, and 75.1 deg with the outputs at 0.600 V). Whether
the stage itself has a second state from a cold start is for the start-up bench, which is not
written yet.
