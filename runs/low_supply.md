# Start-up, the low end of the supply range and the boosters' headroom

Runs on the schematic of the committed design (design/residue_stage.toml as of this record, with four
of ten sink units on cmfb; runs/mismatch.md has why and the figures with two), with `signoff sim`. The tables themselves are generated: runs/startup_corners.md (`make startup-corners`),
runs/low_supply_rows.md and runs/low_supply_benches.md (`make low-supply`, from signoff/crossings.toml,
which adds the corners ss_low and ff_low at 1.14 V to the stage's configuration and its locked limits),
and runs/booster_corners.md (`make booster-corners`, at 1.2 V).

## Start-up from a cold supply ramp

benches/startup.sp: vdd, ibias and the bench levels rise from zero over 1 us with clk low, then 24
clocked cycles at +0.4 V of residue into the precharged load, then one long amplify phase. The last two
ordinary cycles are judged at the end of p2.

| Corner | Temp | Residue off final | Output CM off vcm | Worst held node off its reference |
|---|---|---|---|---|
| tt | 0 C | 0.073 % | 6.0 mV | 8.8 mV |
| tt | 85 C | 0.105 % | 5.5 mV | 12.4 mV |
| ss | 0 C | 0.077 % | 3.7 mV | 9.9 mV |
| ss | 85 C | 0.132 % | 5.9 mV | 13.4 mV |
| ff | 0 C | 0.051 % | 10.2 mV | 8.7 mV |
| ff | 85 C | 0.001 % | 7.2 mV | 12.3 mV |
| ss_low (1.14 V) | 0 C | 0.053 % | 4.3 mV | 11.9 mV |
| ss_low (1.14 V) | 85 C | 0.335 % | 8.0 mV | 16.6 mV |
| ff_low (1.14 V) | 0 C | 0.119 % | 6.0 mV | 9.5 mV |
| ff_low (1.14 V) | 85 C | 0.063 % | 9.0 mV | 14.2 mV |

Limits 0.5 %, 30 mV and 20 mV: met everywhere. At ss and 0 C the output common mode is 120 mV off
vcm in the first cycle after the ramp, 17 mV off in the third and within 1 mV of its final level
(3.7 mV) from the eighth; the residue is 2.3 % off its final value in the first cycle and within
0.1 % from the fourth (per-cycle read of the ss 0 C waveform, `signoff sim
signoff/residue_stage.toml startup --schematic --corner ss --at temp=0`). So 24 cycles leave the
judged ones well settled. Six
runs side by side took 2 min 47 s on this machine (`make startup`, which CI runs).

The faults startup_booster_railed and startup_cmfb_low (tests/faults/) were run once by hand at tt,
27 C in copies of the project, with two of ten sink units on cmfb: the railed booster gave residue 0.843 %, common mode 41.2 mV and sn
153.6 mV off vrefn; cmfb held low gave residue 48.3 %, common mode 233.7 mV and fp 48.9 mV off vrefp.
Both printed a miss and no figure.

## The residue rows at 1.14 V

| Row | ss_low 0 C | ss_low 85 C | ff_low 0 C | ff_low 85 C | Limit |
|---|---|---|---|---|---|
| settling_error | 0.031 % | 0.343 % | 0.122 % | 0.002 % | 0.5 % |
| gain_error | 0.291 % | 1.349 % | 0.582 % | 1.313 % | 1.5 % |
| output_cm_error | 6.0 mV | 10.3 mV | 5.5 mV | 10.8 mV | 30 mV |
| supply_current, clock_gap | met | met | met | met | |
| doublet (no row) | 0.158 % | 0.261 % | 0.122 % | 0.053 % | |

With the residue bench's ideal load switches every binding row is met, and gain_error_stretch
(0.5 %) is missed at 85 C and at ff_low 0 C. The next stage's sw_input was not run at 1.14 V. At
1.2 V the worst gain error is 0.555 % (tt, 85 C, runs/residue_corners.md), so at 85 C the low supply more
than doubles it and leaves 0.15 points of the 1.5 % row. The design review's G1 traces this to the
PMOS fold cascode of the output at 0.8 V, which the swing bench shows at 0.66 of its saturation
voltage at ss_low and 85 C and 0.68 at ff_low and 85 C (0.95 to 0.98 at 85 C and 1.2 V). With two of
ten sink units on cmfb the output common mode sat about 15 mV lower and the gain error was 1.131 %
(ss_low, 85 C), and the doublet 0.207 % (ff_low, 85 C).

## The boosters' headroom (vds over vdsat, booster bench)

The booster bench reads the operating point at mid swing (both outputs at vcm).

| Corner | Temp | Least of booster_p (device) | Least of booster_n (device) |
|---|---|---|---|
| tt | 0 C | 0.83 (tail M5) | 1.11 (tail M5) |
| tt | 85 C | 0.78 (tail M5) | 1.24 (tail M5) |
| ss | 0 C | 0.50 (tail M5) | 0.64 (tail M5) |
| ss | 85 C | 0.52 (tail M5) | 0.78 (tail M5) |
| ff | 0 C | 1.22 (tail M5) | 1.62 (tail M5) |
| ff | 85 C | 1.09 (tail M5) | 1.75 (tail M5) |
| ss_low (1.14 V) | 0 C | 0.35 (tail M5) | 0.39 (tail M5) |
| ss_low (1.14 V) | 85 C | 0.39 (tail M5) | 0.56 (tail M5) |
| ff_low (1.14 V) | 0 C | 0.98 (tail M5) | 1.31 (tail M5) |
| ff_low (1.14 V) | 85 C | 0.90 (tail M5) | 1.49 (tail M5) |

Every other booster device is over its saturation voltage (the next least is booster_p's pair, 1.06
at ff_low and 85 C). The boosters still hold their nodes within 6 to 13 mV of the references, with
63.0 deg of phase margin or more and unity 107 to 233 MHz at 1.14 V, above the main crossing (81 to
110 MHz). A tail below its saturation voltage is a current source of low output resistance whose
current falls with the supply; the boosters' gains do not show it at mid swing. It stays a listed
miss (tests/test_booster_bench.py) and a constraint for the optimiser.

Why: booster_p's tail sits at fn minus a follower's Vgs (with body effect) minus the pair's Vgs,
about 0.10 V at ss and 0 C against a saturation voltage of 0.20 V for the tail unit (3 um by 1 um at
20 uA). booster_n's tail sits at vdd minus sn minus two PMOS Vgs of about 0.47 V each, 0.10 V against
0.16 V for the fold unit; at 1.14 V the 60 mV lost comes straight off the tail.

### Attempts to mend it

Each attempt was run in a copy of the project, on the design with two of ten sink units on cmfb;
none is committed.

1. booster_p's tail and followers as sink units on vbsink (saturation voltage 0.13 V) and its pair
   4 um by 0.5 um, two fingers (was 2 um by 1 um), compensation 2.5 by 2.5 um. booster_p's least ratio
   rose to 1.06 (ff, 85 C) at every 1.2 V corner and to 0.80 at ss_low 0 C, with 67.5 deg or more of
   phase margin. But the residue lost: settling_error 0.516 % at ss and 85 C (missed; 0.078 % before),
   gain_error 0.70 % there, and at ss_low and 85 C 0.569 % settling (missed) and 1.28 % gain error.
   The residue from 5 to 8 ns fell as -5.4, -2.6, -1.2, -0.57 % against -4.5, -1.3, -0.34, -0.07 %
   before: a slower tail, not ringing. Reverted.
2. The same pair and compensation with the tail back on vbtail: booster_p's tail at 0.74 (ss, 0 C),
   0.54 (ss_low, 0 C); at ss and 85 C the residue gave settling_error 0.532 % (missed) and gain error
   0.70 %. So the wider, shorter pair, not the bias line, cost the settling (its unity rose from 124 to
   196 MHz at ss and 85 C, phase margin 71.6 deg). Reverted.
3. booster_n's followers and pair doubled (10 um by 0.3 um, eight fingers each): its tail rose to 0.91
   at ss, 0 C and 0.62 at ss_low, 0 C, but its phase margin fell to 52.0 to 58.7 deg. With a 13 um
   compensation cap it came back to 59.3 deg or more; with 16 um to 65.7 deg, but its unity fell to
   87 to 137 MHz, onto the main loop's crossing. The residue was not run. Not taken.

The remaining lever is a bias line of its own for each booster's tail, drawn for a lower saturation
voltage (a wide device from a unit current), which adds a port to ota_bias and ota_fc, or a folded
booster_n. Both go to the optimiser's issue, which sizes these devices with the headroom as a
constraint.

## The other crossings

`make crossings` ran the residue bench at ss with cap bcs, ff with cap wcs (both 1.2 V) and ff with
cap bcs at 1.26 V, each at 0 and 85 C (runs/crossings.md). With the ideal load switches every
binding row is met, with a gain error of 0.594 % at worst (ss_capbcs, 85 C), settling 0.207 %
(ff_capwcs, 85 C), output_cm_error 8.7 mV, and the clock gap 0.228 ns at ff, 0 C and 1.26 V against
0.1 ns.

## Not run

ota_ac, loop_gain, offset and the fold-current deck were not run at 1.14 V. No start-up run used mismatch.
