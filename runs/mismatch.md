# The output common-mode error with mismatch, and the controlled share of the sinks

The locked output_cm_error row is judged at the nominal point. The design review's G2 found that a
fifth of the sinks on cmfb leaves the output common mode far from vcm in some mismatch samples, so
signoff/mismatch.toml adds a row of its own, output_cm_error_mismatch (every one of 8 fixed-seed
samples under 30 mV at ff and 85 C, the nominal worst corner), which only signoff sim reads:

    signoff sim signoff/mismatch.toml residue --schematic --corner ff --at temp=85

Both runs were made on the schematic with the seeds that signoff gives (samples 1 to 8), the first
with two of ten sink units on cmfb, the second with cmfb_units = 4 and nothing else changed.

| cmfb on | nominal output_cm_error | 8 samples (mV) | over 30 mV of the 8 | gain_error over the samples |
|---|---|---|---|---|
| 2 of 10 sink units (k = 1/5) | 23.0 mV | 20.2, 33.4, 31.1, 27.8, 50.0, 21.1, 3.4, 25.2 | 3 of 8 | 0.281 to 0.775 % |
| 4 of 10 sink units (k = 2/5) | 8.5 mV | 15.4, 13.1, 12.3, 10.2, 22.4, 6.2, 2.8, 9.7 | none | 0.429 to 0.806 % |

With k = 2/5 the output common mode is 22.4 mV at worst in the 8 samples that signoff gives. Other
samples exceed 30 mV, so four of ten sink units on cmfb narrow the spread but do not hold every
sample within 30 mV. With k = 1/5 three of the eight samples missed 30 mV, and the design now drives
four of ten sink units from cmfb. Its price, from `make residue-corners`, `make ota-corners` and
`make low-supply` run on both designs:

| Figure, worst over the corners | k = 1/5 | k = 2/5 |
|---|---|---|
| output_cm_error at 1.2 V | 23.0 mV (ff, 85 C) | 8.5 mV (ff, 85 C) |
| gain_error at 1.2 V | 0.490 % (ss, 85 C) | 0.555 % (tt, 85 C) |
| settling_error at 1.2 V | 0.078 % (ss, 85 C) | 0.169 % (ss, 85 C) |
| doublet at 1.2 V | 0.059 % | 0.095 % (ss, 85 C) |
| cm_phase_margin | 88.2 deg | 87.2 deg (ss, 0 C) |
| gain_error at 1.14 V | 1.131 % (ss_low, 85 C) | 1.349 % (ss_low, 85 C) |
| settling_error at 1.14 V | 0.175 % (ff_low, 85 C) | 0.343 % (ss_low, 85 C) |

These runs join the load through ideal 250 ohm switches, and with the next stage's sw_input in their
place the settling row fails at 85 C. With the ideal switches every binding row stays met, and
gain_error_stretch (0.5 %) is now missed at 85 C at 1.2 V. The gain error grows because the output
common mode now sits about 15 mV higher, so the output at the top of the swing is 15 mV nearer the
PMOS fold cascode's edge of saturation (G1 in doc/design_review.rst); the swing bench shows that
cascode at 0.95 of its saturation voltage at 85 C (runs/swing_corners.md). The lasting fix is G1's:
more headroom at the top of the swing, which the optimiser's issue takes up.

Not run: the mismatch row at other corners or with more samples, and the start-up bench with mismatch.
