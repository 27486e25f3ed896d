# What each pair of boosters is worth

Two copies of the project were run at ss and 85 C, the corner of least margin, each with one pair of
boosters taken out of the loop by a patch on cells/ota_fc.cdl. The NMOS copy applies
runs/nmos_boosters_tied.patch, which puts the NMOS cascodes' gates on vbcasc while the fold-node
boosters keep working. The fold copy applies tests/faults/booster_disabled.patch, the fault of that
name, which puts the PMOS cascodes' gates on vbfoldc. Each copy ran `signoff sim
signoff/residue_stage.toml BENCH --schematic --corner ss --at temp=85` for residue, ota_ac and
loop_gain. The first row is the project itself at ss and 85 C: residue and ota_ac from `make
residue-corners` and `make ota-corners`, and loop_gain from the same command on an unpatched copy.

| Case | gain_error | settling_error | dc_gain | feedback_factor (100 kHz) | OTA input capacitance (100 kHz) |
|---|---|---|---|---|---|
| every booster working (the committed design) | 0.490 % | 0.078 % | 69.8 dB | 0.0958 | 533 fF |
| NMOS cascodes' boosters tied | 2.09 % | 0.0003 % | 52.6 dB | 0.1151 | 339 fF |
| fold-node boosters tied (booster_disabled) | 5.62 % | 1.62 % | 51.0 dB | 0.0828 | 715 fF |

With the fold-node boosters tied, the fold nodes follow the inputs again and the pair's gate-drain
capacitance is multiplied (715 fF at the gate, beta 0.083), and the upper half's output resistance
loses the booster's gain. The gain error row fails by a factor of 3.7, so booster_disabled is
caught.

With only the NMOS cascodes' boosters tied, beta stays at 0.115, higher than with every booster
working, because the fold nodes are still held. The DC gain falls by 17 dB all the same, and the gain
error row fails at 2.09 %. The plan expected the lower half to carry ten times the upper half's output
resistance without its boosters, as the landed plain OTA did with its 1.5 um cascodes and 2 um sinks.
Here the NMOS cascodes are 0.3 um and the sinks 0.5 um long, so the lower half is no longer the
larger one without its boosters, and booster_n earns its 80 uA an instance (a 40 uA tail and two
20 uA followers). The case is not a [[fault]] entry; it was run once for this record.
