# The residue stage on the schematic

This record is of the stage with the plain folded cascode as it landed (e76e79c). The gain-boosted
OTA that replaced it is in runs/boosted_ota.md, and runs/residue_corners.md now holds its figures.

residue_stage puts cap_array, ota_fc, ota_bias, clock_gen, the transmission gates and cmfb_sc
together as the architecture draws them, with the landed plain folded cascode. benches/residue.sp
clocks it at 50 MHz into 450 fF a side that arrives precharged to the opposite DAC level, and its
post command prints the stage's rows. Every figure below comes from `make residue-corners`
(runs/residue_corners.md) unless a run is named.

## Where it stands

| Row | Limit | Worst on the schematic | Where | Status |
|---|---|---|---|---|
| settling_error | 0.5 % | 4.90 % | ss, 85 C | missed at five of six corners; 0.30 % at ff, 0 C, 0.50073 % at tt, 0 C |
| gain_error | 1.5 % | 5.93 % | ss, 85 C | missed everywhere; 1.75 to 1.86 % at 0 C, 4.89 to 5.93 % at 85 C |
| supply_current | 2.5 mA | 0.957 mA | ff, 85 C | met |
| output_cm_error | 30 mV | 7.06 mV | tt, 0 C | met |
| clock_gap | 0.1 ns | 0.250 ns | ff, 0 C | met |

stage_gain lies between 3.776 (ss, 85 C) and 3.935 (ss, 0 C), and stage_offset_mv between 0.009
and 1.60 mV. One residue run on the schematic takes 155 s on this machine when it runs alone (tt,
27 C, study run of the committed design).

## Why the gain error and the settling are missed

The gain error has a static part and a dynamic part. The static part is 1 / (A beta). loop_gain,
with its summing nodes on 1 Gohm so that the capacitors carry the feedback, gives 36.7 dB of loop
gain at 100 kHz at tt and 27 C. With ota_ac's 59.5 dB that is a feedback factor of 0.072, and 1.46 %
of gain error at mid swing. The long amplify phase of the same residue run gives 1.85 % from zero to
full residue, because the OTA loses gain toward the ends of its swing (tests/test_residue_bench.py).
At 85 C the OTA has 2.4 dB less gain, and the static part is near 2 %.

The dynamic part is the settling left at the end of p2. The load arrives at -0.3 V when the residue
will be +0.4 V, so the output starts near -0.21 V and the step is about 0.6 V. The falling output is
pulled down by its sink alone, 80 uA into about 0.8 pF, so the residue crosses zero only 2 ns into p2
and then settles with a time constant of 1.3 ns at 0 C and 2.0 ns at 85 C. At the clk edge that ends
p2, 8.7 ns in, the residue at tt and 85 C still lacks 3 %, which the gain error adds to its static
part, and the settling error at 8 ns is 4.4 %.

## Three resizings

Each study varied design/residue_stage.toml on a copy, ran the residue bench at tt and 85 C, and
left the committed design unchanged.

| Study | Change | Supply (mA) | settling_error_pct | gain_error_pct |
|---|---|---|---|---|
| committed | tail 28 units, sinks 4 units, pair 16 fingers | 0.946 | 4.41 | 5.34 |
| a1 | tail 40 units, sinks 8 units | 1.354 | 1.12 | 3.88 |
| a2 | tail 56 units, sinks 12 units | 1.842 | 0.28 | 4.33 |
| a3 | a1 with a pair of 8 fingers (25.6 um2) | 1.353 | 0.64 | 3.07 |

More current lets the sinks slew the precharged load and raises the loop's crossover, so the
settling error falls, but it also lowers the output resistance, so the static part of the gain
error grows. The smaller pair of a3 halves the pair's gate capacitance and raises the feedback
factor, which helps both, yet the gain error stays at twice the row. None of the studies reaches
the row, and 1 / (A beta) alone is 1.5 to 2 % at 85 C. The gain-boosted OTA of the architecture is
the fix. Earlier study runs with a longer final phase gave the same gain errors and are not listed.

## The common mode in a long amplify phase

The switched CMFB's continuous loop crosses at 4 to 6 MHz, so it cannot settle within one p2. In
steady state it parks cmfb near vbsink, and the level that the OTA needs lies 0.2 to 5.4 mV away
(cmfb_offset_mv of ota_ac). At the end of each regular p2 the outputs are within 7 mV of vcm, but
in a long amplify phase they climb toward vcm plus that difference times (Cg + Cc + Cr) / (Cc + Cr),
about 36. A first version of the bench held p2 for 50 ns, and the output common mode reached 0.69 V
at tt and 27 C while the final value sank 2.5 % below the residue's settled peak. The bench's long
phase now lasts 18.7 ns. There the residue peaks 12 ns in, the common mode rises by about 20 mV, and
the final value lies 0.25 % below the peak (design review A1).

From the operating point cmfb starts at 0.16 V, where leakage holds it, 0.1 V below vbsink. The
outputs then sit near 1.0 V at the end of the first p2 and come within 16 mV of vcm by the 26th
cycle and within 4 mV by the 40th, so the bench clocks 40 warm-up cycles (design review A4).

## Bench settings

The bench writes every 20 ps at most. Against 10 ps at ss and 85 C, the figures moved by 0.02
percentage points of settling and gain error, 4 ps of clock gap and 0.5 mV of output common mode,
at about half the run time. With 50 ps the clock gap moved by 27 ps.
