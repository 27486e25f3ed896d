# First pass of ota_fc on the schematic

## Input pair

We compared an NMOS pair at vcmi = 0.75 V with a PMOS pair at vcmi = 0.4 V, both with the same
tail current and the same stand-in bias (`make pair-choice`, runs/pair_choice_figures.md, ss and
0 C). The PMOS pair of 48 um by 0.15 um meets the offset budget with a seventh of the NMOS pair's gate
area and has a sixth of its input capacitance in the amplify-phase loop (135 fF against 835 fF), so
its feedback factor is twice as good (0.151 against 0.074). It gave only 42 dB of DC gain and 3.1 mS
of transconductance, against 60.5 dB and 5.4 mS,
because its folding devices are NMOS sinks of half the tail plus the output current, and its tail
cascode kept only 23 mV above saturation at 0.4 V of input common mode. We chose the NMOS pair,
whose loop gain A beta is still about four times the PMOS pair's (78 against 20). Its offset sigma at
ss and 0 C is 0.80 mV over 40 samples, against the 2.1 mV design target.

The input capacitance of the NMOS pair is nearly three times its gate capacitance with both overlaps
(286 fF). In the closed loop the fold node follows the input with a gain near -10 at low frequency,
because the output moves by A times the input and the fold cascode passes a share of that back to its
source, so the pair's gate-drain capacitance is multiplied (runs/input_capacitance.md). The first
records of this study took cgg with the overlaps as the input capacitance and gave a feedback factor
of 0.124. The input capacitance is now measured as the gate current over the summing node's voltage
in the amplify-phase loop, both by this study and by loop_gain.

## Sizing steps

`make sizing-steps` replays the steps (runs/ota_sizing_steps.md). The first guess gave 49 to 51 dB.
Its narrow cascodes and sinks ran at high saturation voltages and left the devices below them little
drain voltage, so wider cascodes and sinks gave 6 dB. Longer input devices (0.4 um), NMOS cascodes (1.5 um) and sinks (2 um)
gave 1.7 dB more. Moving the cascode diodes shared the headroom between the two ends of the output
swing. A 0.3 um tail cascode in place of 0.13 um keeps the tail closer to its reference, whose
cascode has its drain on its gate, and it gave 0.6 to 1.3 dB more. With these sizes cmfb settles 0.15 to
5.4 mV from vbsink, the level that the switched CMFB will take as nominal (cmfb_offset_mv of ota_ac in
runs/ota_schematic_corners.md).

## Where it stands

Every binding row of the four benches is met at every corner and temperature on the schematic
(`make ota-corners`, runs/ota_schematic_corners.md). The DC gain is 60.2 to 60.4 dB at 0 C and 57.7
to 58.1 dB at 85 C, so the 60 dB aim of the gain-error budget is missed at 85 C by 2.3 dB. Part of
the signal current is lost at the fold node, where the output conductance of the input and folding
devices stands beside the fold cascode's transconductance, and the hand calculation of the DC gain
in tests/test_ota_benches.py takes that division into account. The next steps are a fold cascode with
more transconductance and gain-boosted cascodes, a change of architecture that needs a design review
first.

Three figures from these runs bear on the next issues:

| Figure | Value | Budget | Bears on |
|---|---|---|---|
| Input capacitance a side in the amplify-phase loop at 100 kHz (input_cap_ff of loop_gain, ss and 0 C) | 811 fF, and 432 fF at the loop's unity frequency | about 200 fF | the feedback factor (feedback_factor 0.077 at 100 kHz and 0.105 at unity, against the budget's 0.135), the gain error and settling |
| Differential loop unity frequency (loop_unity_hz) | 72 to 95 MHz | about 120 MHz for 0.5 % in 8 ns | settling_error |
| Common-mode loop unity frequency (cm_unity_hz) | 4.5 to 6.6 MHz | not budgeted | output_cm_error: the cmfb node carries the whole gate of both sinks (2 x 320 um2) against about 100 fF of Cc and Cr |

The unity frequencies are from `make ota-corners`. The input capacitance and the feedback factor are
from `signoff sim signoff/residue_stage.toml loop_gain --schematic --corner ss`, with the stage's
switches around the OTA and its own bias; `make pair-choice` gives 835 fF with the stand-in bias and
no switches.
The common-mode loop is slower still because the four bias nets move with the output common mode
(finding O5 of the design review).

## The quartered pair

With each input finger a quarter as wide, ota_ac gives 55.5 dB at ss and 85 C and up to 57.9 dB at ff
and 0 C (`make quartered-pair`, runs/quartered_pair_figures.md). The dc_gain row holds at every
corner, so the input_pair_quartered_dc_gain entry will be a listed miss, and the settling row is left
to catch the fault.
