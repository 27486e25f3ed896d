# Switch on-resistance

Every switch of the stage is a transmission gate of l = 0.13 um, and each is sized so that its on-resistance times the capacitance it drives stays under 0.13 ns at ss. The bench benches/switch_ron.sp holds each switch on (on at vdd, onb at vss) with 10 mV across it, sweeps the level across the range that the switch passes, and prints the largest resistance (`ron_<kind>_ohm`) and that resistance times its load (`rc_<kind>_ns`). The loads are read in the same deck from cap_cmim instances of cap_array and cap_cmfb at the corner, and the OTA's input capacitance from ota_fc and ota_bias in the sample-phase state (inputs at vcmi, outputs held at vcm through two sw_out_reset). The wiring and drain terms (30 fF on the summing node, 100 fF on an output) are estimates typed into the bench.

| Switch | Range (V) | Load | wn (um) | wp (um) | Fingers | NMOS, PMOS width (um) |
|---|---|---|---:|---:|---:|---|
| input | 0.4 to 0.8 | Cs | 10 | 10 | 6 | 60, 60 |
| dac | 0.45 to 0.75 | Cs | 10 | 10 | 6 | 60, 60 |
| top | 0.7 to 0.8 | Cs + Ca + 30 fF + OTA input | 1 | 10 | 12 | 12, 120 |
| ca_reset | 0.55 to 0.65 | Ca | 7 | 9 | 2 | 14, 18 |
| ca_connect | 0.4 to 0.8 | Ca | 7 | 9 | 2 | 14, 18 |
| out_reset | 0.4 to 0.8 | Ca + Cc + Cr + 100 fF | 8 | 10 | 4 | 32, 40 |
| cmfb | 0.4 to 0.8 | Cr | 4 | 5 | 1 | 4, 5 |

Cold is the binding temperature at every corner, because the thresholds rise by more than the mobility gains, so the switches are sized to about 80 % of the budget at ss and 0 C and sit near 50 to 60 % at ss and 85 C. For a switch that passes the whole swing, equal NMOS and PMOS widths of 10 um fingers gave the least total width for a given worst resistance; at narrower fingers a slightly wider PMOS was better. The top-plate switch passes only 0.7 to 0.8 V, where the NMOS barely conducts at ss, so it is almost all PMOS. The sizes were picked from scratch sweeps of finger widths and counts at ss 0 C and 85 C that are not kept; every figure below comes from the commands listed under Runs.

## Results

On-resistance, the largest over each range (ohm):

| Switch | tt 0 C | tt 85 C | ss 0 C | ss 85 C | ff 0 C | ff 85 C |
|---|---:|---:|---:|---:|---:|---:|
| input | 115 | 87 | 239 | 147 | 69 | 57 |
| dac | 115 | 87 | 239 | 147 | 69 | 57 |
| top | 71 | 61 | 118 | 94 | 48 | 43 |
| ca_reset | 428 | 303 | 943 | 545 | 240 | 192 |
| ca_connect | 433 | 318 | 942 | 555 | 251 | 207 |
| out_reset | 189 | 140 | 407 | 243 | 111 | 92 |
| cmfb | 1664 | 1196 | 3796 | 2139 | 941 | 766 |

RC against the 0.13 ns budget (ns). Every switch meets it at every corner and temperature run.

| Switch | tt 0 C | tt 85 C | ss 0 C | ss 85 C | ff 0 C | ff 85 C | ss 0 C, share of 0.13 ns |
|---|---:|---:|---:|---:|---:|---:|---:|
| input | 0.047 | 0.035 | 0.106 | 0.065 | 0.025 | 0.021 | 82 % |
| dac | 0.046 | 0.035 | 0.106 | 0.065 | 0.025 | 0.021 | 82 % |
| top | 0.058 | 0.050 | 0.102 | 0.080 | 0.037 | 0.033 | 78 % |
| ca_reset | 0.043 | 0.031 | 0.105 | 0.061 | 0.022 | 0.017 | 80 % |
| ca_connect | 0.044 | 0.032 | 0.105 | 0.062 | 0.023 | 0.019 | 80 % |
| out_reset | 0.047 | 0.035 | 0.108 | 0.064 | 0.026 | 0.022 | 83 % |
| cmfb | 0.041 | 0.029 | 0.103 | 0.058 | 0.021 | 0.017 | 79 % |

Capacitances read by the same runs (fF):

| Capacitance | tt 0 C | tt 85 C | ss 0 C | ss 85 C | ff 0 C | ff 85 C |
|---|---:|---:|---:|---:|---:|---:|
| Cs (8 units) | 404.1 | 404.2 | 443.7 | 443.9 | 364.4 | 364.5 |
| Ca (2 units) | 101.0 | 101.0 | 110.9 | 111.0 | 91.1 | 91.1 |
| Cc | 24.6 | 24.6 | 27.0 | 27.0 | 22.2 | 22.2 |
| Cr | 24.6 | 24.6 | 27.0 | 27.0 | 22.2 | 22.2 |
| OTA input, sample phase (`cin_sample_ff`) | 284.1 | 275.6 | 276.8 | 268.5 | 293.4 | 284.2 |

## Runs

Each column pair comes from one command, run from the project's root on the schematics generated from the sizes above:

| Figures | Command |
|---|---|
| tt 0 C and 85 C | `signoff sim signoff/residue_stage.toml switch_ron --schematic --corner tt --at temp=0,85` |
| ss 0 C and 85 C | `signoff sim signoff/residue_stage.toml switch_ron --schematic --corner ss --at temp=0,85` |
| ff 0 C and 85 C | `signoff sim signoff/residue_stage.toml switch_ron --schematic --corner ff --at temp=0,85` |

No row of the specification reads this bench, so without `--at` signoff sim runs it at the corner's own 27 C. `--at temp=0,85` gives one run at each temperature.

Not run: the extracted switches (there is no layout yet), the supply at 1.14 V, mismatch samples, charge injection and clock feedthrough.

The bench also prints top_open_ff, the capacitance that the open top-plate switch puts on its summing node: 68 to 70 fF at every corner (runs/switch_corners.md, `make switch-corners`), against the 30 fF of summing-node parasitics in the budget. That is finding C1 of doc/design_review.rst; loop_gain holds the open switch, so the phase margin and the sizing see it.
