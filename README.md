# gumdrop-cells

gumdrop-cells is a library of matched layout primitives for IHP SG13G2 1.2 V CMOS (sg13_lv_nmos,
sg13_lv_pmos, cap_cmim), written in Python on KLayout, and the first block built from them: the
gain-of-4 residue stage of stage 1 of a 3-3-3-2 pipeline ADC at 50 MS/s with a 0.8 V peak-to-peak
differential range. The stage is a fully differential switched-capacitor MDAC around a folded-cascode
OTA. A Python model of the pipeline with a probability-based self-test takes the stage's measured gain
and offset.

This release holds the common-centroid pair and the guard rings, drawn from the kit's SG13_dev PCells,
with their CDL schematics, a layout check of centroids, dummies and rings, a measurement of the
matched nets' wiring capacitance, and the project's sign-off configuration. The OTA, the stage and the
self-test model come next.

## Cells

| Cell | Content |
|---|---|
| pair_cc_n | NMOS pair, 4 fingers a device in ABBA BAAB, one dummy at each end, in a substrate-tap ring |
| pair_cc_p | PMOS pair, 4 fingers a device in ABBA BAAB, end dummies, n-well tap ring and an outer substrate ring |
| ring_ptap | one NMOS in a substrate-tap ring |
| ring_ntap | one PMOS in its n-well, in an n-well tap ring |
| primitives_abutted | the cells above in one row, boundary to boundary, joined by Metal3 rails |

Sizes are set in design/library.toml. Pair ports are da, db, ga, gb, s and the supplies; single
devices have d, g, s. Every port is a pin shape on its metal (Metal1.pin, Metal2.pin) with its label
in the top cell.

A pair's finger count must be a multiple of 4. ABBA alone puts one device at both ends of the row,
and its gate then couples to both dummies while the other gate sees none.

The pair's Metal2 lines are drawn so that the two devices see the same wiring. Below the row the
drain lines da and db lie between two shield lines, with s outside them, and every drain stub runs
to the far edge of the outer drain line. Above the row the gate lines ga and gb lie between two
shields in the same way. The shields are on the ring's rail (vss, or vdd for the PMOS pair) and end on
the ring. `make matched-cap` reads signoff's extracted netlists and fails when the capacitance of
matched nets differs by more than 2 %.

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
neighbour, in both orders and flips, and passes signoff's DRC, LVS and extraction.

## Commands

The main job, on a fresh machine, from the project's root:

    make

`make` makes a virtual environment in build/venv with the Python packages of pyproject.toml, so two
clones on one machine never share an install, and runs every project command from it. It draws every
layout into build/gds, writes the schematics and intent files into build/cells, and runs
`signoff run signoff/residue_stage.toml`. `make cells` copies the generated schematics and intent
files over the committed ones in cells/, which is needed after a change of size.

The test command is

    make check

It builds, runs pytest, the layout check and the kit's KLayout LVS deck on every cell, the whole
sign-off run and the matched-capacitance measurement, then prints the open items of signoff/pending.
`bash .ci/run` installs what these need and calls `make check`.

## Sign-off

The project needs the `signoff` command on the machine. It runs the kit's KLayout DRC deck, LVS with
Magic and netgen, extraction, the testbenches at every corner, and the planted faults, against the
locked specification in signoff/residue_stage.limits.toml. Its last line is the verdict. Only
`SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failing item stands in
signoff/pending, with its reason, and that nothing else failed. Any other verdict fails the build.

The kit's own KLayout LVS deck is not part of signoff, so `make kit-lvs` runs it (deep mode) on every
cell and fails unless it reports a match.

## Tools

KLayout 0.30 (with the kit's PCells through KLAYOUT_PATH), Magic, netgen, ngspice 45, Python 3.11, and
the IHP SG13G2 kit under PDK_ROOT.
