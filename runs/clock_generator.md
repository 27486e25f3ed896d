# Clock generator

clock_gen is a NAND latch with a chain of seven small inverters behind each NAND (chain_pairs = 3), a
predriver and a driver for every phase and complement, and p1e taken six stages ahead of p1
(advance_pairs = 3). The sizes are in the [clocks] table of design/residue_stage.toml.

The chain inverters are 0.5 um and 1 um wide at 0.13 um. A first try with 0.5 um long chain
inverters feeding the drivers directly was several times slower than needed, because they charged the
drivers' gates slowly (scratch runs, not kept). The drivers are sized for the switches of
runs/switch_ron.md. p1eb drives 240 um of top-switch PMOS gate, so the p1e driver has two fingers
(finding C3 of doc/design_review.rst).

| Figure | Worst | Where | Run |
|---|---|---|---|
| clock_gap_ns | 0.242 | ff, 0 C | `make clock-corners` (runs/clock_corners.md) |
| clock_gap_ns | 0.222 | ff, 0 C, 1.26 V | `signoff sim signoff/residue_stage.toml clocks --schematic --corner ff --at temp=0 --at vdd=1.26` |
| p1e_advance_ns | 0.171 | ff, 0 C | `make clock-corners` |
| p2_duty | 0.452 (9.03 ns) | ss, 85 C | `make clock-corners` |
| slowest_edge_ns | 0.096 | ss, 85 C | `make clock-corners` |

The gap holds 0.1 ns with room at every corner and temperature, and at the fastest crossing of the
supply range. Not run: the crossings at 1.14 V, mismatch, and the clocks on the stage's own nets,
which the residue bench will measure.
