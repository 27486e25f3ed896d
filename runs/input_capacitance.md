# Input capacitance and feedback factor in the amplify phase

These figures are of the plain folded cascode as it landed (e76e79c). With the gain-boosted OTA the
gate carries 533 fF and beta is 0.096 at ss and 85 C (runs/booster_study.md).

loop_gain holds ota_fc in the stage's amplify-phase network (cap_array, the stage's switches,
cmfb_sc and the 450 fF load) and, besides its loop gain, drives the closed loop with a differential
signal at the DAC levels. Every branch of a summing node has a 0 V source in series at its own pin,
so the bench reads each branch's current over the voltage across it. That gives the sampling and
feedback capacitors, the open top-plate switch and the OTA's gate as the stage sees them, and
beta = Ca / (Cs + Ca + Cgate + Cswitch). The figures are per side, on the schematic, from
`signoff sim signoff/residue_stage.toml loop_gain --schematic --corner X` at tt, ss and ff.

| Corner | Cgate at 100 kHz (fF) | Cgate at the loop's unity frequency (fF) | Cs (fF) | Ca (fF) | Top switch (fF) | beta at 100 kHz | beta at unity |
|---|---|---|---|---|---|---|---|
| tt, 0 C | 831 | 443 | 404.1 | 101.0 | 68.9 | 0.0719 | 0.0993 |
| tt, 85 C | 751 | 427 | 404.2 | 101.1 | 69.5 | 0.0762 | 0.1009 |
| ss, 0 C | 811 | 432 | 443.7 | 110.9 | 69.4 | 0.0773 | 0.1051 |
| ss, 85 C | 734 | 416 | 443.9 | 111.0 | 70.1 | 0.0817 | 0.1067 |
| ff, 0 C | 861 | 458 | 364.4 | 91.1 | 68.5 | 0.0658 | 0.0927 |
| ff, 85 C | 775 | 441 | 364.5 | 91.1 | 68.9 | 0.0701 | 0.0944 |

The pair's own gate capacitance with both overlaps is 290 fF at tt and 27 C (PSP cgg, cgsol and
cgdol at the operating point), so the loop sees nearly three times that at low frequency. The
output moves by A times the input, and the fold cascode passes a share of that back to its source,
so the fold node follows the input with the opposite sign and multiplies the pair's gate-drain
capacitance. A probe of the fold nodes in a copy of loop_gain gave a gain of 10.5 from the summing
nodes to the fold nodes at 100 kHz and 3.0 at the loop's unity frequency (ss, 0 C; 9.1 and 2.8 at
85 C). At the unity frequency the OTA's gain has fallen, and so has the Miller part, which is why
the loop crosses faster than beta at 100 kHz suggests. Cs and Ca follow the MIM corner of
cornerCAP.lib, plus or minus 10 %.

Two earlier figures took the device's cgg with its overlaps as the input capacitance and so gave
beta = 0.124: the pair choice (now `make pair-choice`, runs/pair_choice_figures.md, which measures
the closed loop too) and the budget table of runs/ota_sizing.md. Both are corrected.

## Second method

tests/test_input_cap.py turns the same network into a transient at tt and 27 C. A differential step
of 2.5 mV at the DAC levels gives a residue of 10 mV, read 20 ns later. It misses 4 times the step by
1.450 %, and with ota_ac's DC gain (A = 945) that is beta = (1 - e) / (A e) = 0.0719, against
loop_gain's 0.0734 at the same temperature, 2.1 % apart. The test holds the two within 15 %, and it
holds Cs and Ca within 1 % of eight and two kit units of 5.75 um and the switch's figure within 15 %
of its devices' junction and overlap capacitance at the operating point (72 fF against 69 fF).
