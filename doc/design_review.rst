Design review of the residue stage
==================================

These tables follow every finding of the reviews and say where the project now stands on each.
The first review of the plan (findings 1 to 14) fixed the plan before any cell was drawn, and the
second (cases S1 to S4) came after it. The third (R1 to R9) was a review of the first cells as built.
The table M1 to M5 holds what was found while the mirrors and the capacitor array were drawn, O1 to
O5 what was found while the OTA was sized on the schematic, C1 to C3 what was found while the
clocks, the switches and the CMFB were drawn, A1 to A5 what the residue bench showed once the stage
was assembled, F1 to F5 a review of what had landed by then, tried as a new user
would and against a second simulation, B1 to B8 what was found while the boosted OTA was drawn, and
G1 to G6 the review of the boosted OTA by one reader who did not design it. No limit of the specification was eased for any of them.

A finding is closed only when the test or run in its last column exists and passes. Until then it
names the step that will cover it in "gumdrop-cells: architecture", section "Order of work", and the
open item that stands for it in signoff/pending.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The AC and DC benches fed the cmfb node and the summing nodes from fixed sources through
       1 Gohm. The gain from cmfb to the output common mode is several hundred, so the outputs rail
       at some corner, and the differential loop is open at DC.
     - serious
     - Each summing node takes its DC from its own output, through 100 Mohm (10 Mohm in loop_gain and
       ota_psrr, finding O1), cmfb is driven through 1 Gohm by a bench amplifier of the common-mode
       error, and every bench prints its output common mode.
     - ota_ac, loop_gain, offset and ota_psrr take their DC this way and print output_cm_v and
       input_cm_v. A run outside 0.4 to 0.8 V prints "wrong operating point" and no figure, which
       tests/test_ota_benches.py (test_a_wrong_operating_point_gives_no_figure, on a planted
       common-mode amplifier that aims at 0.3 V) covers. The layout is still missing, so
       residue_stage:spec:dc_gain, phase_margin and cm_phase_margin stay open.
   * - 2
     - Under a planted layout fault a bench may probe only pins and top-cell labels, so a residue
       bench that timed settling on inner nets would void the run.
     - serious
     - p1, p1e, p2 and their complements are labelled on metal in the stage's top cell, and the
       residue bench probes only pins and those labels.
     - benches/residue.sp probes the stage's pins and xdut.p1, p1b, p1e, p1eb, p2 and p2b only, and
       tests/test_residue.py holds the columns it writes to that list. The faults cs_unit_removed and
       cmfb_sense_open are planted on the schematic. Step 6 extends them to the layout, where the
       labels must exist.
   * - 3
     - A 26 um by 0.26 um NMOS pair alone gives 2.12 mV of offset sigma, and the loads add 1 to
       2.4 mV, against a row of 2.5 mV judged on a 40-sample sigma with 11 % spread.
     - serious
     - Pair area of 20 um2 or more (or a PMOS pair), loads at L of 0.5 to 1 um, every signal device
       budgeted, design target 2.1 mV.
     - The offset bench with 40 samples at every corner on the schematic: 0.77 mV at worst
       (runs/ota_schematic_corners.md). The pair is 128 um by 0.4 um, the folding sources and sinks
       1 um and 2 um long. tests/test_ota_benches.py compares the sigma with the kit's mismatch of
       the pair, folding sources and sinks referred through gm. Open as
       residue_stage:spec:offset_sigma until the layout is extracted.
   * - 4
     - The settling budget left out the CMFB capacitors, the OTA drains and a realistic input
       capacitance, and missed 0.5 % at 8 ns by a factor of 4 at the slow corner.
     - serious
     - Budget redone at ss, cap wcs, 85 C: beta about 0.135, load 0.77 pF, gm of 4.3 mS or more;
       Cc and Cr get a smaller unit of their own.
     - The unit exists: cap_cmfb, 4 um cap_cmim units of 24.6 fF, signed off with the primitives.
       loop_gain now holds cmfb_sc with Cr beside Cc, the DAC and Ca switches closed and the
       sample-phase switches open, so the outputs and the summing nodes carry the switches'
       diffusions. switch_ron holds every switch's on-resistance times its load under 0.13 ns, a
       tenth of the settling time constant, at every corner and temperature (0.108 ns at worst, at ss
       and 0 C, runs/switch_corners.md from `make switch-corners`). The settling row itself needs the
       residue bench of step 4. Open as residue_stage:spec:settling_error.
   * - 5
     - An offset sigma taken from printed magnitudes reads 0.60 of the true sigma.
     - serious
     - The offset bench prints the signed offset; magnitudes only for rows judged value by value.
     - The offset bench prints offset_mv signed, and signoff takes the sigma of the 40 samples.
       tests/test_ota_benches.py (test_a_planted_skew_of_the_vinp_device_prints_a_negative_offset)
       applies tests/faults/ota_input_skewed.patch, a vinp device 4 % wider, and reads a negative
       offset.
   * - 6
     - The quartered-pair fault lowers the DC gain by only about 5 dB, so a design with margin
       would still pass 55 dB.
     - serious
     - The DC gain target comes from the gain-error budget (60 dB at the worst corner); the
       quartered case is simulated at every corner once sized and stays a listed miss if the row
       still holds. The OTA is never made weaker to catch it.
     - The first pass aims at 60 dB and gives 57.7 dB at worst. The quartered pair gives 55.5 dB or
       more at every corner (runs/quartered_pair_figures.md), so its dc_gain entry will be a listed
       miss. The [[fault]] entry comes with the stage layout. Open as
       unbuilt:fault:input_pair_quartered.
   * - 7
     - vcmi of 0.6 V leaves an NMOS pair's cascoded tail about 0.1 V at ss and 0 C.
     - serious
     - vcmi about 0.75 V for an NMOS pair, 0.4 V for a PMOS pair, set from the tail budget.
     - vcmi is 0.75 V in every OTA bench. At ss and 0 C the tail cascode keeps 98 mV above its
       saturation voltage (runs/pair_choice_figures.md); the residue bench of step 4 will print it
       again.
   * - 8
     - The published stage-2 estimator reads k2 + 4 k1 / 7 when stage 1 has an offset, and a
       stage-1 gain error adds to it.
     - serious
     - Estimators derived in sympy with every earlier stage's gain and offset as symbols; the
       published forms reported beside them.
     - Step 7: self-test cases with offsets in stages 1 and 2 together. Open as
       unbuilt:selftest:offset_recovery.
   * - 9
     - The pipeline model was to take the OTA's unity-feedback offset and an unsigned gain error.
     - serious
     - The residue bench prints the signed stage_gain and stage_offset_mv, kept as stretch rows,
       and the model reads those.
     - The residue bench prints both (tests/test_residue.py keeps their signs on a drawn waveform
       with a negative gain). tests/test_residue_bench.py compares stage_offset_mv of a planted skew
       of the input pair with the offset bench's figure through the feedback factor, sign included
       (finding A3). Step 7: a test on a committed fixture of the values table, open as
       unbuilt:selftest:estimator.
   * - 10
     - With Ncyc counted as triangle periods, phases repeat, and an odd j sharing a factor with Ncyc
       goes unreported.
     - serious
     - Ncyc is the number of delayed ramps; the checker reports Ncyc / gcd(j, Ncyc) distinct phases.
     - Step 7: cases j = 0, j = 2 and j = 3 with Ncyc = 255 reported, j = 1 with Ncyc = 256 not.
       Open as unbuilt:selftest:repeat_detection.
   * - 11
     - The clock gap was read on p1 against p2 only, and p1e's advance was not measured.
     - minor
     - The gap is taken over every true and complement pair that drives a switch, and p1e must fall
       before p1.
     - benches/clocks.sp loads clock_gen with every switch of the stage, and its post command takes
       the gap over every true and complement pair that drives a switch and p1e's advance: 0.242 ns
       and 0.171 ns at worst (ff, 0 C, runs/clock_corners.md from `make clock-corners`), and
       0.222 ns at ff, 0 C and 1.26 V (runs/clock_generator.md). tests/test_clocks.py covers the
       measurement on drawn waveforms (unequal pairs in both orders, an overlap, a phase that stops
       switching, garbled files), a planted order swap that prints a negative advance, and two added
       chain stages against two inverter delays of a separate run. The row itself is read on the
       stage's clock nets by the residue bench of step 4, and the crossing runs come in step 8. Open
       as residue_stage:spec:clock_gap.
   * - 12
     - An opened sense tie may show only on a full-residue cycle, and a plate held only by
       capacitors voids the run.
     - minor
     - output_cm_error is read on the full-residue cycle, and the cut keeps a DC path through a
       switch diffusion.
     - The [[fault]] cmfb_sense_open (tests/faults/cmfb_sense_open.patch) opens the tie of voutp on
       the schematic, and the post command reads the output common mode on the positive full-residue
       cycle. Step 6 extends the fault to the layout.
   * - 13
     - The gain error from the long hold misses the settling left at the end of p2.
     - minor
     - The gain error is read at the end of p2.
     - The residue bench reads each residue where clk rises to end p2, before any amplify-phase
       switch starts to open (tests/test_residue.py, on drawn waveforms). The row is missed on the
       schematic (finding A2).
   * - 14
     - CI time had no budget.
     - minor
     - One extracted residue run is timed as soon as the stage exists, and CI is held to 60 minutes.
     - Step 6 for the timing. The CI time of each release is given in its closing note; this
       release's whole run is the primitives' sign-off.

Cases of the second review
--------------------------

These cases were read from the plan, with nothing simulated. None of the parts they concern is
built yet, so each case has become a rule for its part, and the open item of that part names it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Rule for the part
     - Covered by
   * - S1
     - In the AC benches each summing node takes its DC from its own output, so the OTA inputs sit
       at the output common mode (0.6 V), not at vcmi. An NMOS pair's tail then has 0.1 V at ss and
       0 C and the OTA is starved, while the printed output common mode still looks healthy.
     - serious
     - A bench source of vcmi minus vcm stands in series with each output-to-summing-node
       resistor, so the inputs sit at vcmi; every OTA bench prints its input common mode too.
     - The shift sources are in every OTA bench, every bench prints input_cm_v, and a run more than
       20 mV from vcmi prints "wrong operating point" and no figure (tests/test_ota_benches.py, on a
       planted copy whose shifts are zero).
   * - S2
     - stage_offset_mv moves the residue but not the sub-ADC thresholds, so a model that adds the
       offset at the stage input reads a 2.5 mV stage-1 offset as about 10 mV in stage 2.
     - serious
     - The pipeline model adds each stage's offset after its sub-ADC decision, with thresholds
       unmoved; estimators are derived for that and the test offsets are planted the same way.
     - Step 7. Open in the reasons of unbuilt:selftest:estimator and
       unbuilt:selftest:offset_recovery.
   * - S3
     - The bench load is reset with the outputs, but the real next stage arrives holding its last
       DAC level, so the output must move up to 0.57 V instead of 0.4 V and misses 0.5 % at 8 ns.
     - serious
     - In the residue bench the 400 fF load joins the output through switches during p2 only and
       is precharged during p1 to the DAC level opposite to the residue (0.3 V differential).
     - benches/residue.sp: 450 fF of cap_cmim a side, joined to the outputs by ideal bench switches
       of 250 ohm on the stage's own p2 and precharged through others on p1 to 0.3 V opposite to the
       residue. The output starts each positive step near -0.21 V, so the step is about 0.6 V. The
       settling row is met on the schematic with these switches, and missed at 85 C with the next
       stage's sw_input and sw_dac in their place (A5).
   * - S4
     - A gain error taken as the slope between the segment edges sees only plus and minus 0.2 V of
       residue, so a cascode that leaves saturation at full swing is not caught.
     - serious
     - gain_error_pct is the worse magnitude of the slopes from zero residue to +0.4 V and to
       -0.4 V, with one DAC code, at the end of p2.
     - gain_error_pct of the residue bench, with N = 3 throughout. tests/test_residue.py picks the
       worse slope from unequal slopes in both orders, and counts a slope above 4 by its magnitude.

Review of the first cells
-------------------------

A review of the landed primitives found these faults on a build of the first release. Each case is
now a test that passes on this release. The tests of R1 and R2 were also run against the first
release's layout check, where they fail. Figures come from `make check` on this release (signoff's
extracted netlists, read by `make matched-cap`).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The layout check printed PASS on pair_cc_n with its intent cut before ``[[ring]]``, with
       ``[[matched]]`` deleted, and with ``[[ring]]`` renamed ``[[rings]]``.
     - serious
     - Intent files name their generator. The reader refuses unknown keys and tables at every level
       and each section that the generator writes when it is missing, naming it.
     - tests/test_layoutcheck.py (test_intent_refused, test_ringed_device_intent_refused) and
       tests/test_built_cells.py (test_edited_intent_of_the_pair_cannot_run).
   * - R2
     - A 0.1 um cut across a ring's Metal1 at a joint passed (ring_ptap left/bottom, pair_cc_p
       n-well ring right/top), and so did a ring side without contacts. Deleting the labelled bottom
       metal gave eight lines with the cause among them.
     - serious
     - Each ring's Metal1 must cover its whole outline and is reported as open or narrowed with its
       place. Every side must be contacted along its length, with no bare run over 0.34 um. Ring
       findings print first.
     - tests/test_built_cells.py (the two cut tests, test_ring_side_without_contacts,
       test_erased_ring_metal_is_named_ahead_of_what_follows), and the faults ring_metal_cut and
       ring_contacts_removed of the sign-off configuration.
   * - R3
     - The pair's buses lay s, da, db below the row and ga, gb above it: C(da) 3.17 fF against C(db)
       2.56 fF in pair_cc_n.
     - serious
     - Matched lines lie between two shields on the ring's rail, every matched stub reaches the far
       edge of the outer matched line, and s lies outside the shields. ABBA alone still left the gate
       of one device beside both dummies (3.6 % on pair_cc_n), so a pair's finger count must now be
       a multiple of 4 and pair_cc_n is 4 fingers of 1 um. The largest spread is now 0.80 %
       (pair_cc_n drains).
     - `make matched-cap`, and tests/test_netcap.py, whose hand calculation of one Metal2 line
       (test_metal2_line_against_hand_calculation) agrees with Magic to 0.1 %.
   * - R4
     - Two ptap rings placed edge to edge broke Act.b, and ring_ntap beside a ptap ring broke NW.f and
       NBL.f.
     - serious
     - Every cell has a prBoundary box that keeps half of each layer's different-net spacing inside
       it. primitives_abutted holds every kind of neighbour in both orders and flips.
     - Signoff's drc, lvs and pex on primitives_abutted, and tests/test_abutment.py (the gaps between
       neighbours against the table in the README).
   * - R5
     - Ports were text labels only.
     - minor
     - Each port is a pin shape of its metal under its label.
     - tests/test_abutment.py (test_every_port_is_a_labelled_pin_shape_on_its_metal).
   * - R6
     - The pending target of the Makefile failed on an empty list.
     - minor
     - It prints that the list holds no open item and passes, and fails when the file is missing.
     - tests/test_make.py.
   * - R7
     - `make` installed the package editable into the machine's interpreter, so two clones overwrote
       each other's install.
     - minor
     - A virtual environment in build/venv, from which every project command runs.
     - tests/test_make.py.
   * - R8
     - The kit LVS fixtures held the deck's layout extraction.
     - minor
     - The match, swap and wide reports are made at test time on the tiny cell that the tests draw.
       Only the small garbled report is committed.
     - tests/test_kitlvs.py (test_deck_on_matching_netlist and the reports that follow it).
   * - R9
     - Tests were missing for the report reader (circuit count, extraction errors, Skipped, the cut
       detail at 3 and 4 messages), for the layout check (partial pSD, no net found, the largest
       trapezoid piece, each refusal of the intent reader), for the primitives command (klayout
       failing, writing nothing, or stalling) and for fingers = 0. Two tests checked their own
       arithmetic, and one named a ring it did not test.
     - minor
     - The tests were written. Writing them showed that the report reader skipped long keywords and
       comments as klayout writes them, which could pass a mismatching report, and the reader was
       repaired.
     - tests/test_kitlvs.py, tests/test_layoutcheck.py, tests/test_primitives.py and
       tests/test_built_cells.py.

Found while drawing the mirrors and the capacitor array
-------------------------------------------------------

These were found while the mirror and array generators were written. Each case is now a test or a
figure of `make check` on this release.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - In a 1:2:2 mirror every branch line spans the row, so the one-finger reference carries a whole
       line. Per unit, xr has 4.57 fF against 2.82 fF for xa and xb in mirror_cascode_n, and no
       placement of lines makes ratioed branches equal per unit.
     - minor
     - Only branches of one ratio are marked as wired alike (mirror_outputs and cascode_outputs),
       and the reference line lies between the outputs so both see the same neighbours. The
       reference's figure is given in the README.
     - `make matched-cap`: 0.16 % or less on both mirrors.
   * - M2
     - Without shields between the array's rows, side p's rows face the vss dummy rows while side
       n's two rows face each other, and the summing nodes' capacitance differs by well over 2 %.
     - serious
     - A TopMetal1 and a Metal5 shield on vss in every gap between rows.
     - `make matched-cap`: top plates 1.10 %, bottom plates 0.42 % or less.
   * - M3
     - Below 2.4 um the kit's cmim PCell draws its TopMetal1 pad 1.26 um wide, under TM1.a.
     - minor
     - The array and the CMFB row refuse a unit under 2.4 um, and one under the kit's 1.14 um with
       the kit's limit named.
     - tests/test_caparray.py (the unit-size cases).
   * - M4
     - The dummies of the intent file come from the generator, so a generator that left a ring
       place empty, or put an active unit on the edge, would pass the dummy check.
     - serious
     - The layout check requires the capacitor units to fill a whole grid whose outer rows and
       columns are dummies, from the GDS alone.
     - tests/test_layoutcheck.py (test_hole_in_the_unit_grid, test_active_capacitor_on_the_edge,
       test_removed_capacitor_dummy_reported_by_position).
   * - M5
     - With the gate lines outside the diffusion lines, a gate stub passes a via pad, and the least
       L that fits is 0.53 um, which refuses the cascode's 0.5 um.
     - minor
     - Gate lines lie next to their row (gc first above the cascodes, g before s below the mirror),
       so the least L is 0.43 um, and a shorter one is refused with the reason.
     - tests/test_mirror.py (the size cases).

Found while sizing the OTA
--------------------------

These were found while ota_fc was sized on the schematic. Figures come from `make ota-corners` and
`make pair-choice` on this release.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - Through 1 Gohm, the pair's gate current pulled each input 20 mV below vcmi at ff and 85 C, at
       the edge of the benches' own window.
     - minor
     - The inputs take their DC through 100 Mohm (10 Mohm in loop_gain and ota_psrr since the
       switches joined them, finding C2). The pole with Ca stays below 200 kHz, far below the loop's
       crossover.
     - input_cm_v of every bench in runs/ota_schematic_corners.md, 4 mV from vcmi at worst.
   * - O2
     - cmfb drives the whole gate of both sinks (2 x 320 um2), against about 100 fF of Cc and Cr, so
       the common-mode loop crosses at 4.5 to 6.6 MHz. A switched CMFB on this node will correct the
       output common mode slowly.
     - serious
     - Not fixed in this release. The switched CMFB (cmfb_sc) now drives cmfb in loop_gain, and the
       common-mode loop still crosses at 4.1 to 5.8 MHz (cm_unity_hz in runs/ota_schematic_corners.md)
       with 74 to 85 degrees of margin. The share of the sinks that cmfb drives comes with the
       gain-boosted OTA of step 5.
     - Step 4: output_cm_error on the residue bench. Open as residue_stage:spec:output_cm_error.
   * - O3
     - The loop crosses at 57 to 73 MHz in the stage's network, short of the 120 MHz that 0.5 % in
       8 ns needs. The input capacitance was first taken as the pair's gate and overlap capacitance,
       286 fF against the 200 fF budget, with a feedback factor of 0.124. Measured in the closed loop
       it is 734 to 861 fF at 100 kHz and 416 to 458 fF at the loop's unity frequency, so beta is
       0.066 to 0.082 and 0.093 to 0.107 (finding F3).
     - serious
     - Not fixed in this release. The optimiser of step 5 sizes the pair and the tail against the
       settling row, with beta from loop_gain.
     - Steps 4 and 5: settling_error. Open as residue_stage:spec:settling_error. The figures are
       from loop_gain (runs/input_capacitance.md).
   * - O4
     - The schematic's two halves match exactly, so a differential PSRR is unbounded there.
     - minor
     - ota_psrr takes voutp single-ended: 22 to 25 dB at 1 MHz against the 50 dB stretch row, which
       gates nothing.
     - ota_psrr in runs/ota_schematic_corners.md.
   * - O5
     - Each bias net (ibias, vbfold, vbfoldc, vbcasc) is held only by one diode-connected device
       against the gates of the OTA's large devices, and it is shared by both halves, so it moves
       with the output common mode. The common-mode loop then crosses well below the two-pole
       estimate, which agrees with the bench within 30 % once the four nets are held by 1 F.
     - minor
     - Closed by the boosted OTA. cmfb drives two of the sinks' ten units a side, through a gate of a
       quarter of the old length, and the other units sit on vbsink, so the shared bias nets carry
       little of the common-mode signal.
     - tests/test_ota_benches.py: test_common_mode_margin_with_held_bias_nets_against_a_two_pole_estimate,
       and test_the_bias_nets_do_not_slow_the_common_mode_loop, which now holds every ota_bias net by
       1 F and requires the loop's crossover within 20 % of the free one. It was a listed miss until
       this release.

Found while drawing the clocks, switches and CMFB
-------------------------------------------------

These were found while clock_gen, the switches and cmfb_sc were drawn and sized on the schematic.
Figures come from `make clock-corners`, `make switch-corners` and `make ota-corners` on this release.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The top-plate switch must charge Cs, Ca, 30 fF of wiring and the OTA's sample-phase input
       capacitance (268 to 293 fF) within 0.13 ns at ss and 0 C, and the NMOS barely conducts at
       0.75 V, so it is 120 um of PMOS. Open, it puts 69 fF on each summing node, against 30 fF of
       summing-node parasitics in the budget, and the feedback factor falls.
     - minor
     - Kept, because the RC budget sets the size. loop_gain now holds the open switch, so the phase
       margin, the unity frequency (57 to 73 MHz) and the sizing of step 5 see it, and the two-pole
       estimate in tests/test_ota_benches.py adds the switches' capacitance on the summing node and
       the output.
     - top_open_ff of switch_ron (68 to 70 fF, runs/switch_corners.md); the settling and gain-error
       rows of step 4. Open as residue_stage:spec:settling_error and gain_error.
   * - C2
     - With the switches in loop_gain, the open top-plate switch's PMOS diffusion leaks about 0.3 nA
       into each summing node at 85 C. Through the bench's 100 Mohm DC path the inputs sat 29 mV above
       vcmi at tt and 85 C, and the bench printed "wrong operating point". In the stage the summing
       node is reset every p1, so the leak moves it by microvolts.
     - minor
     - loop_gain and ota_psrr give the summing nodes their DC through 10 Mohm. The pole with Ca moves
       to about 160 kHz, still far below the crossover.
     - input_cm_v of loop_gain and ota_psrr in runs/ota_schematic_corners.md, 3.4 mV from vcmi at
       worst.
   * - C3
     - The p1e driver of one finger drove 240 um of top-switch PMOS gate on p1eb, with 170 ps edges at
       ss and 85 C, against about 90 ps on the other phases.
     - minor
     - Two driver fingers for p1e and a larger predriver.
     - slowest_edge_ns of the clocks bench: 0.096 ns at worst (ss, 85 C, runs/clock_corners.md).

Findings of the assembled stage
-------------------------------

These came from the residue bench on the schematic (runs/residue_stage.md).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - The common-mode loop crosses at 4 to 6 MHz, far too slow to settle within one p2, so the
       switched CMFB parks cmfb near vbsink instead of the level that the OTA needs, which lies 0.2
       to 5.4 mV away (cmfb_offset_mv of ota_ac). In a long amplify phase the outputs then climb
       toward vcm plus that difference times (Cg + Cc + Cr) / (Cc + Cr), about 36. With 50 ns of
       long phase the output common mode reached 0.69 V at tt and 27 C, and the final value sank
       2.5 % below the residue's settled peak, which made the settling error meaningless.
     - serious
     - The bench's long phase lasts about twice a regular one (18.7 ns). At tt and 27 C the
       residue peaks 12 ns into it, the common mode rises by about 20 mV, and the final value lies
       0.25 % below the peak, so the settling error reads that much low. The design fix is a
       common-mode control with a fast share of the sinks, as planned for the boosted OTA.
     - benches/residue.sp and runs/residue_stage.md. The fix is open in the reason of
       residue_stage:spec:settling_error.
   * - A2
     - In the stage the plain OTA misses the gain error at every corner and the settling error at
       85 C. Its loop gain at 100 kHz in the amplify-phase network is 36.7 dB at tt and 27 C, so its
       feedback factor is 0.072 and 1 / (A beta) is 1.5 % at mid swing before the settling left at
       the end of p2. Three resizings at tt and 85 C, with up to twice the current, kept 3.07 % or
       more of gain error.
     - serious
     - None within the plain folded cascode. The gain-boosted OTA of the architecture is the fix.
     - runs/residue_stage.md and runs/residue_corners.md. tests/test_residue_bench.py holds the
       static part to 1 / (A beta). Open as residue_stage:spec:gain_error and settling_error.
   * - A3
     - The stage's offset and its gain see different feedback factors. The OTA holds its offset
       across its inputs with its fold nodes still, so the pair's gate-drain capacitance is not
       multiplied: a planted skew of -3.13 mV gave 6.99 mV of stage offset, a feedback factor of
       0.112, where the gain sees 0.072.
     - minor
     - The self-test model reads stage_offset_mv as measured. The factor (Cs + Ca + Cin + Cp) / Cs
       of finding 9 takes Cin as the pair's gate capacitance with its overlaps, without the fold
       node's gain.
     - tests/test_residue_bench.py, within 20 % of the hand value.
   * - A4
     - In p1 cmfb is held only by capacitors and open switches, so the DC operating point leaves it
       where leakage holds it (0.16 V at tt and 27 C, 0.1 V below vbsink), and from there the
       switched CMFB takes about 30 cycles to bring the output common mode within a few mV of vcm.
       At ss and 0 C and at ff and 85 C ngspice finds that operating point only through its
       transient fallback, which signoff notes.
     - minor
     - The residue bench clocks 40 warm-up cycles before its zero-residue cycle. Start-up from a
       supply ramp comes with the boosted OTA.
     - The output common mode of the warm-up cycles in runs/residue_stage.md.
   * - A5
     - The bench's load switches are ideal 250 ohm. With the next stage's sw_input and sw_dac
       instead, settling_error fails at 85 C, and gain_error too once cap_array is extracted.
     - serious
     - Open, step 5.
     - Both rows' reasons in signoff/pending.

Review of the landed stage
--------------------------

A review of main as it stood after the residue stage landed tried the setup as a new user would and
checked figures against a second simulation. Each case is now a test that fails on that main and
passes on this release, except where the last column says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - With the system's plain PATH, where python3 is 3.13, ``make`` and ``.ci/run`` stopped after
       6 s because pip refused the package for that Python, and a retry with 3.11 failed the same way
       because the half-made build/venv kept its link to 3.13. The README named neither the cure nor
       what .ci/run installs.
     - serious
     - The Makefile makes the venv from ``python3.11`` (``make PYTHON311=PATH`` names another),
       checks its version first, names the interpreter it wants when it is missing, and makes a
       venv of another interpreter again. .ci/run puts /usr/local/bin on PATH and installs
       python3.11 and python3.11-venv with make, patch and rsync; the README says exactly that.
     - tests/test_make.py: five setup cases on a copy of the Makefile with stand-in interpreters
       (missing, 3.13, a venv of 3.13 remade, a venv of its own reused, python3.11 taken from PATH);
       four of them and the changed dry-run case fail on the old Makefile. A clean clone passes
       ``.ci/run`` under ``env -i PATH="$(getconf PATH)"`` with an empty HOME.
   * - F2
     - ``pytest.approx(x, rel=...)`` keeps an absolute allowance of 1e-12, so capacitances in farads
       passed within 1 pF: check_cap_array.py took 0 F for 404 fF, its hand value of 50.51875 fF was
       wrong and passed, and tests/test_netcap.py could not tell 2.0 fF from 2.038 fF, nor hold the
       Metal2 hand calculation.
     - serious
     - Values below 1e-9 in their unit are compared with no absolute allowance (tests/approx.py),
       the hand value is 50.51375 fF, and the Metal2 case holds 0.1 %.
     - Each repaired comparison has its case just past the tolerance, which must not compare
       equal; with the old allowance those cases fail (15 of them). The rest of tests/ compares
       values of 1e-9 or more in their unit.
   * - F3
     - runs/pair_choice_figures.md and runs/ota_sizing.md gave the NMOS pair's input capacitance as
       286 fF (PSP cgg and both overlaps) and beta as 0.124. In the amplify-phase loop the fold nodes
       follow the inputs with a gain near -10 at low frequency, which multiplies the gate-drain
       capacitance, and the loop sees 734 to 861 fF.
     - serious
     - loop_gain reads the current through each branch of a summing node in its closed loop and
       prints input_cap_ff and feedback_factor at 100 kHz and at the loop's unity frequency.
       scripts/pair_choice.py measures the closed loop too, and runs/ota_sizing.md, finding O3 and the
       README take the new figures. The NMOS pair stays chosen: its A beta is still about four times
       the PMOS pair's.
     - tests/test_input_cap.py: beta against the gain error of a 10 mV step of the same loop with
       ota_ac's DC gain, 2.1 % apart at tt and 27 C (limit 15 %), and Cs, Ca and the top switch
       against the kit's units and the operating point. runs/input_capacitance.md.
   * - F4
     - Probes survived the layout check: matched units of unequal size placed symmetrically, dummies
       moved or resized, a shield line removed, and a unit moved by one grid step, which was read as
       a new grid column with six holes.
     - serious
     - The layout check compares each finger's gate length and width, and each MIM's width and
       length, within a matched set exactly, and names the unit that differs. Each dummy must have
       the size of the unit its neighbour is matched to and stand one finger pitch (or the array's
       pitch) from it. The array's grid is the one most units agree on, and a unit off it is one
       finding with its offset. A removed shield line shows in the matched capacitance of the cell
       extracted again.
     - tests/test_layoutcheck.py: cases one grid step past each size and place, and nine probes on
       copies of the built cells (tests/faults/alter_gds.py), which pass the old check. The faults
       mirror_reference_longer, dummy_moved, cap_dummy_shrunk, cap_unit_off_grid and
       shield_line_removed (tests/faults/remove_shield.py, then ``signoff extract`` and
       ``python -m gumdrop_cells.netcap``, 26.8 % of spread between the pair's drain nets) are
       caught by signoff.
   * - F5
     - The README did not say where each cell's code lives, how to add a cell to the build and the
       sign-off, or how to run a generator under KLayout and one bench alone. The ``--help`` of the
       two generators listed no cells, and a generator run outside KLayout suggested KLAYOUT_PATH.
     - minor
     - README sections "Where the code lives", "Adding a cell", "Drawing a cell from a script" and
       "Running one testbench"; both ``--help`` texts give each option's meaning and default and list
       the cells from the code; the message outside KLayout names ``klayout -zz -r``. This review
       cites the plan by title and section, and finding 1 names the benches' resistances.
     - tests/test_help.py and two cases in tests/test_primitives.py, which fail on the old code.


The gain-boosted OTA on the schematic
-------------------------------------

These rows follow the findings of "Design review of the residue stage plan" that concern the
boosted OTA (18, 19, 21 to 27, 30 and 32), and B1 to B8 were found while it was drawn and sized. The
record of the sizing is runs/boosted_ota.md; the start-up bench, the runs at 1.14 V and the attempts
on the boosters' headroom are in runs/low_supply.md.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - The plain OTA in the stage missed the gain error row (5.93 % at ss and 85 C) because the
       fold nodes multiply the pair's gate-drain capacitance and beta fell to 0.072.
     - serious
     - Boosters on all four cascodes; beta is read from the closed loop.
     - The gain_error row on the schematic at every corner: 0.555 % at worst (tt, 85 C,
       runs/residue_corners.md). loop_gain gives 533 fF at the OTA's gate and beta 0.096 at
       ss and 85 C (runs/booster_study.md). Open as residue_stage:spec:gain_error until the stage is laid out.
   * - 19
     - A boosted OTA can hide a slow doublet, ring when a booster's margin is low, lose a booster
       where its output sits outside its headroom, or fail to start.
     - serious
     - benches/booster.sp prints each booster's gain, unity frequency, phase margin and every
       booster device's margin over saturation; the residue bench prints the residue from 4 to
       8 ns and the doublet from 12 to 20 ns.
     - runs/booster_corners.md (`make booster-corners`) and runs/residue_corners.md: the doublet is
       0.095 % at worst at 1.2 V (0.261 % at ss, 85 C and 1.14 V, G1). benches/startup.sp starts the
       stage from a cold supply ramp and meets every criterion at tt, ss and ff, 0 and 85 C, and at
       1.14 V (runs/startup_corners.md, runs/low_supply.md); `make startup` runs it in CI.
   * - 21
     - With the precharged load the falling output needs more current than the sinks gave, the fold
       cascode turns off and its booster must recover.
     - serious
     - Sinks of 200 uA a side (ten units); the least fold-cascode current in p2 and the peak
       pull-down current are printed by a schematic-only copy of the residue deck.
     - runs/fold_current.md (`make fold-current`): with four of ten sink units on cmfb (G2) the
       sinks carry 1.29 times the peak pull-down at ff and 0 C, just under the plan's 1.3 (1.34 with
       two units), and 1.68 times at ff and 85 C (1.21 at tt and ss, 0 C); the least fold-cascode
       current is 27 % of its bias or more, over the 20 % that the plan asks of the optimiser.
       Listed for the optimiser's issue. tests/test_foldcurrent.py.
   * - 22
     - A doublet bound on the residue from 6 ns rejects ordinary ringing, and the clocked p2 ends
       before 20 ns.
     - serious
     - The long amplify phase now lasts 1.5 periods, and the doublet is the largest departure from
       its final value between 12 and 20 ns.
     - tests/test_residue.py (departures at 11.9 and 20.1 ns that must not count, unequal ones in
       both orders, a long phase that ends before 20 ns) and tests/test_doublet_bench.py, which
       plants a known doublet with tests/faults/residue_doublet.patch and reads it back.
   * - 23
     - A booster loop can be broken only inside ota_fc, and probes there would put ideal elements in
       a cell.
     - serious
     - The stage generator writes build/benches/ota_fc_probed.cdl, which is never a cell; the
       booster bench runs on the schematic only.
     - benches/booster.sp and tests/test_booster_bench.py. tests/test_stage_design.py checks the
       probed copy's ports.
   * - 24
     - A booster's devices can leave saturation at ss, 0 C and at 1.14 V.
     - serious
     - The booster bench prints every booster device's margin over saturation and its vds over
       vdsat; ss and 0 C and ff and 85 C at 1.14 V are run from signoff/crossings.toml.
     - runs/booster_corners.md and runs/low_supply.md (`make low-supply`): every residue row is met
       at 1.14 V, gain error 1.349 % at worst (ss, 85 C). The boosters' tails stay under their
       saturation voltage (B2), listed.
   * - 25
     - A start-up bench judged on first crossings passes a stage that rails in every p2.
     - serious
     - Judged at the end of p2 on the last two cycles: residue, output common mode and each
       booster's held node.
     - gumdrop_cells/stage/startup.py with tests/test_startup.py (drawn waveforms just past and
       inside each limit in either cycle, truncated and garbled ones), and the faults
       startup_booster_railed and startup_cmfb_low, which signoff's faults check runs.
   * - 26
     - The static output common-mode error grows as 1/k.
     - minor
     - k = 4/10, chosen against output_cm_error with mismatch (G2); the replica copies the sink
       unit with its drain at vrefn.
     - output_cm_error at every corner: 8.5 mV at worst against 30 mV (runs/residue_corners.md),
       and 22.4 mV at worst in the 8 mismatch samples that signoff gives at ff and 85 C
       (runs/mismatch.md), while other samples exceed 30 mV. With k = 2/10 it was 23.0 mV, and
       50.0 mV in one of those samples.
   * - 27
     - With boosting no fault of the request tests the boosters.
     - minor
     - The fault booster_disabled.
     - The [[fault]] booster_disabled; see 32.
   * - 30
     - A device figure printed by the residue bench reads @m probes, which an extracted netlist does
       not have, so one failed probe voids every residue row.
     - serious
     - The residue bench reads only pins and top-cell labels; the least fold-cascode current comes
       from a copy of the residue deck that gumdrop_cells.stage.foldcurrent writes for the schematic
       alone.
     - benches/residue.sp probes the pins and xdut.p1 to p2b only (tests/test_residue.py holds its
       columns to that list); scripts/fold_current.py runs the copy at every corner
       (runs/fold_current.md). The extracted residue run comes with the stage's layout.
   * - 32
     - A booster_disabled that tied only the NMOS cascodes' boosters might leave the row met.
     - serious
     - The fault ties the fold-node boosters; the NMOS boosters' case is run once.
     - With the fold-node boosters tied the gain error is 5.62 % at ss and 85 C, so the fault is
       caught; with only the NMOS cascodes' boosters tied it is 2.09 % (DC gain 52.6 dB, beta
       0.115), so in this design the NMOS boosters are needed too, because its cascodes are 0.3 um
       and its sinks 0.5 um long (runs/booster_study.md).
   * - B1
     - booster_n drove the NMOS cascode's gate (0.55 to 0.65 V) from a PMOS pair whose drain stays
       saturated only up to its gate plus the magnitude of Vtp, about 0.6 V, so it sat at its rail
       and sn was 40 to 100 mV off vrefn.
     - serious
     - PMOS source followers, in wells tied to their sources, lift sn and vrefn before the pair.
     - booster_sn_error_mv of the booster bench, 6.1 to 8.5 mV below vrefn at every corner
       (runs/booster_corners.md).
   * - B2
     - The boosters' tails sit under their saturation voltage at tt and ss: vds over vdsat 0.50 for
       booster_p and 0.64 for booster_n at ss and 0 C, 0.35 and 0.39 at 1.14 V, because each tail
       sits two Vgs (a follower's and the pair's) away from its held node.
     - minor
     - Listed. Three attempts (a sink-unit tail for booster_p with a wider pair, the wider pair
       alone, booster_n's followers and pair doubled) raised the ratios but missed settling_error
       at ss and 85 C (0.516 and 0.532 %) or cost booster_n its phase margin (runs/low_supply.md).
       The boosters still hold their nodes within 13 mV with 62.7 deg or more. A tail bias of its
       own goes to the optimiser as a constraint.
     - runs/booster_corners.md, runs/low_supply.md; tests/test_booster_bench.py lists
       test_every_booster_device_is_saturated_at_tt as a miss.
   * - B3
     - The offset bench's ideal common-mode amplifier drove cmfb to -312 V in one mismatch sample,
       and ngspice found a false operating point with the outputs at 7 mV; held at the rails, the
       amplifier could not outdrive the switches' leakage through 1 Gohm at ff and 85 C.
     - serious
     - The amplifier of every OTA bench stops 2 V beyond the rails.
     - The offset row gives 40 of 40 samples at every corner (runs/ota_schematic_corners.md), and
       loop_gain at ff and 85 C sits at 0.600 V.
   * - B4
     - The probed copy's ports bsn and bsp had the names of loop_gain's Cs bottom-plate nets, and a
       bench that took the port names shorted the NMOS boosters' loops.
     - minor
     - benches/booster.sp uses nets boostNODE and cascNODE.
     - tests/test_booster_bench.py.
   * - B5
     - A hand estimate of a booster's phase margin from its output node and the node it holds alone
       reads 83 deg against 38 to 55 deg, because booster_n's margin is set by its mirror and
       follower nodes.
     - minor
     - The estimate adds the mirror's pole and zero and the follower's pole, and matches within
       10 deg.
     - tests/test_booster_bench.py. The two-node form stays as two listed misses, and so does the
       check that a swap of the two node capacitances moves the fuller estimate by more than
       10 deg: with the committed sizes it moves it by 7.2 deg.
   * - B6
     - tests/test_residue_bench.py compares the settling error with the decay of the main loop's two
       poles from the error at 6 ns. With the boosted OTA the error at 8 ns (0.049 % at tt and 27 C,
       two of ten sink units on cmfb) is three times that estimate, because what is left by then is a slow tail of the boosters and
       the common-mode loop.
     - minor
     - None yet; the row itself is met with a margin of six (runs/residue_corners.md).
     - The test stays as a listed miss until the estimate models the tail.
   * - B7
     - In a clean-clone CI run the fault mirror_finger_to_end gave an error, not a catch: its build
       of mirror_cascode_n ran beside other KLayout runs, and the kit's PCell library, which writes
       its modules to the temporary folder under fixed names (ptap1_code_pre.py) and deletes them
       after use, lost its file to another run.
     - serious
     - Each KLayout run of the primitives and of the kit's LVS deck gets a temporary folder of its
       own (TMPDIR).
     - tests/test_primitives.py (test_each_klayout_run_has_a_temporary_folder_of_its_own, which
       fails on the old command), and the clean-clone CI run of this release.
   * - B8
     - With four of ten sink units on cmfb, the fault cmfb_sense_open gave an error in a clean-clone
       CI run, not a catch: at ss and 0 C ngspice found no operating point for the opened sense net,
       which only capacitors and an open switch hold, and a run without a value voids the row.
     - serious
     - The fault's patch also starts the opened net at vcm in the copy's residue bench (.ic), as the
       bench starts the stage's other such nets; the product's bench is unchanged. With it the
       output common-mode error is 60.7 to 101.6 mV at the six corners.
     - signoff's faults check in the clean-clone CI run of this release.

Review of the boosted OTA
-------------------------

One reader who did not design the OTA read "Gumdrop-cells: architecture" (sections OTA,
Testbenches, Crossing runs), findings 18 to 27 of the plan's review, the locked table, the schematics,
the sizes and the generator, and ran scratch decks on the schematic in a copy of the project: a cold
start with the clock held and with ibias late, the OTA at DC with its output held at -0.4, 0 and
+0.4 V, the booster bench with the output held at 0.4 V, and a DC common-mode deck over 40 mismatch
samples, at 1.2 and 1.14 V. Slewing with the precharged load was not run again (row 21 covers it),
nor the capacitor crossings. The review stopped at three serious findings.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - At the upper swing end the PMOS fold cascode leaves saturation: vrefp sits 0.18 to 0.21 V
       under vdd and falls with it, so the cascode of an output at 0.8 V keeps 0.13 to 0.22 V
       (margin -11 mV at ss and 85 C at 1.2 V, -66 to -73 mV at 85 C and 1.14 V). Its booster then
       slows (unity 44.5 MHz at ss, 85 C, 1.14 V, under the main crossing), and the residue showed
       a doublet of 0.207 % and a gain error of 0.953 % at ff, 85 C, 1.14 V, and 1.131 % at ss,
       85 C, 1.14 V (the review's runs, with two of ten sink units on cmfb). With four units the
       output common mode sits about 15 mV higher and the gain error at ss, 85 C, 1.14 V is
       1.349 %. With the residue bench's ideal load switches every binding row is still met.
     - serious
     - Listed. Budget the upper headroom at 1.14 V: a fold source and a PMOS cascode of lower
       saturation voltage, and vrefp from a replica that puts the fold source's drain at its own
       saturation voltage plus a margin. A resize of the OTA, for the optimiser's issue.
     - runs/low_supply_rows.md (`make low-supply`) gives the gain error and doublet at 1.14 V;
       benches/swing.sp prints every main device's vds over vdsat with the output held at
       -0.4, 0 and +0.4 V (runs/swing_corners.md, `make swing-corners`).
   * - G2
     - The output common-mode error with mismatch: cmfb drives a fifth of the sinks, so every
       mismatch between the tail, the fold sources and their one-unit references falls on that
       share. Four mismatch samples of the residue bench at ff and 85 C gave 20.2, 33.4, 31.1 and
       27.8 mV against the 30 mV row, which the locked table judges at the nominal point only.
     - serious
     - Fixed in part: cmfb drives four of ten sink units (k = 2/5). Its price is a higher output
       common mode, which brings G1 nearer (gain error 0.555 % at worst at 1.2 V, the stretch row
       missed at 85 C). References of four times the area in ota_bias and a smaller offset of
       booster_p are left to the optimiser's issue.
     - signoff/mismatch.toml adds output_cm_error_mismatch (8 samples at ff and 85 C) for signoff
       sim. With two of ten units 3 of 8 samples missed 30 mV (50.0 mV at worst). With four, the
       design now, those 8 samples give 22.4 mV at worst (runs/mismatch.md), but other samples
       exceed 30 mV, so the row of the mismatch configuration is no bound.
   * - G3
     - vrefp and vrefn are differences of gate voltages and do not follow the saturation voltages
       that they protect: the fold sources keep 4.6 to 11 mV over saturation and the sinks 8 to
       40 mV at the nominal point, the sink replica's cascode in ota_bias is in triode by 130 mV
       at ff and 85 C, and with booster_p's offset (sigma 6.6 mV) a fold source is in triode in 4
       of 39 samples at ss and 0 C.
     - serious
     - Listed with G1: replica references that set each held node at its device's saturation
       voltage plus a margin, and a larger booster_p input stage.
     - benches/swing.sp (runs/swing_corners.md) prints the fold sources', sinks' and ota_bias's
       M15 and M16 ratios.
   * - G4
     - The boosters' tails are further under saturation at 1.14 V than at 1.2 V.
     - minor
     - As B2.
     - runs/low_supply.md.
   * - G5
     - The output common mode still climbs through the long amplify phase (0.574 V at 8 ns to
       0.605 V at 28 ns at ff, 85 C, 1.14 V), so output_cm_error mixes a static error with a slow
       common-mode tail.
     - minor
     - Open: print the common mode at 8 ns and at the end of the long phase apart.
     - Not covered yet.
   * - G6
     - No start-up bench existed.
     - minor
     - benches/startup.sp (finding 25).
     - runs/startup_corners.md; `make startup` in CI.
