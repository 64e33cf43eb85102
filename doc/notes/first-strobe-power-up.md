# First strobe of each pass after power-up

The search waits 3.5 us in SETTLE before the N pass and 1.4 us before the P pass, and while
rst_n is low a switched sink in the trim DAC (MKS and MK) takes the precharge current beside the
four reference units. patterns judges each pass's first strobe against its settled value, from
power-up and after a reset in operation (row first_strobe).

## The fault

patterns released rst_n at 6.0 us, and no bench read the output at a pass's first strobe. With
rst_n released at 5.75 us, 1 us after both supplies are within 5% as the datasheet allows, the
first strobe of the N pass at ss_cold read out - vrn 7.00 mV above the line through that pass's
later strobes, and the first strobe of the P pass 6.82 mV below its own (patterns at ss_cold with
the first_strobe measurement, on commit b1de4aa with only the benches changed, outside CI). The
calibration from power-up held 32 half steps and the one after a reset 31.

## Cause

Three causes, found on copies of the extracted netlists of that run with the power-up part of
patterns alone (scratch decks, rst_n at 5.75 us, not kept):

- While rst_n is low the precharge's 0.3 uA flowed through the four reference units alone, so
  their gate, which all 43 units share, sat 164 to 166 mV above its final value at ss_cold and
  ff_cold, and the units drew about ten times their current from the summing stage's folding
  nodes, which fell to near 0 V.
- The amplifier's PMOS bias vbp rises with vdda through its gate capacitance during the ramp,
  and its 0.25 uA diode then takes about 3 us to pull it down: at ss_cold vdda - vbp is 0.83 V
  at 5 us and 1.25 V at 9 us, and the NMOS cascode and class-AB biases built from it follow.
  Until then the folding nodes sit near 1 V and the output about 0.5 V below vrn. With the
  precharge tied off and with the comparator enabled throughout, the output recovered at the
  same instant, so neither causes this part.
- The P path carries no current through the N pass, since its keep-warm is off while N is
  forced, to keep the P pairs' offset out of that pass. 1.35 us after the path changed, its first
  strobe read 5.3 to 6.8 mV low at the cold corners.

## What was tried

First strobe less settled value, N and P pass, in mV (same scratch decks; the sink added to the
extracted trim DAC by hand and channel_ctrl recompiled with each wait):

| Sink | Wait before N | Before P | ss_cold | ff_cold | tt |
|---|---|---|---|---|---|
| none | 2.0 us | none | +7.00 / -6.82 | +0.32 / -5.31 | +0.30 / -0.55 |
| 4.2/5 | 2.0 us | none | +0.59 / -6.76 | | 0.00 / -0.92 |
| 4.2/5 | 2.0 us | 2.0 us | +0.59 / +0.07 | | |
| 4.2/5, force_n held through reset | 2.0 us | 2.0 us | +0.55 / +0.03 | +2.05 / -0.08 | +0.08 / -0.01 |
| none, force_n held through reset | 2.0 us | 2.0 us | +6.75 / +0.03 | | |
| 4.2/5 | 3.0 us | 1.4 us | +0.08 | -0.20 | |
| 4.2/5 | 3.5 us | 1.4 us | -0.01 | -0.14 | |
| 4.2/5 | 4.0 us | 1.4 us | -0.04 | -0.27 | |
| 1.68/2 | 3.5 us | 1.4 us | 0.00 / 0.00 | -0.04 / -0.13 | -0.03 / +0.04 |
| none | 3.5 us | 1.4 us | +0.02 / -0.02 | -0.18 / -0.07 | |

The rows with the N pass alone ran a stimulus whose first line moved the buses during the P
pass. Holding force_n high through the reset did not move the N pass's strobe and was dropped. The
sink took the folding nodes' collapse away at the hot corners and cut the N pass's residue at
ss_cold from 7 mV to 0.6 mV; what was left is vbp's start, which only the longer wait covers.
A sink of 1.68/2 puts the shared gate 26 mV under its final value at ss_cold and 34 mV over at
ff_hot while rst_n is low, and fits beside the precharge row inside the drawn block.

Without the sink the waits cover both calibrations too: patterns at ss_cold with the waits and
the trim DAC of commit b1de4aa put every first strobe within 0.06 mV (outside CI). The sink is
kept because it removes the overdrive at its source. With it, the tracking output at ss_cold is
within 0.2 mV of its value at the first hold 3.43 us after the release, against 3.73 us without,
with the hold at 3.8 us; and through the reset in operation the output stays within 0.2 mV of
vrn, where without the sink it moves by 2.1 mV (the same two runs).

A faster start of vbp, which would shorten the 3.5 us, is a change of the amplifier's bias and
was not tried.

## Cost

cal_done comes 2.9 us later, at 24.68 us at every corner (CI run of commit 83dfe62), and a
search that repeats both passes ends 32.9 us after the release, 38.7 us after the start of the
supply ramp (ctrl bench). The sink adds no static current: its switch is off once rst_n rises.

## Mismatch

With mismatch the line through a pass's later strobes also carries the trim cells' mismatch at
the mid-scale carry: a pass that stays on one side of mid-scale reads the first strobe, which
uses bit 4 alone, against a line through codes that use the lower bits, and the figure reached
0.87 mV on one seed of four at ss_cold. The same four seeds were therefore run from power-up
twice, with the waits of 3.5 and 1.4 us and with 14 us before each pass (the power-up part of
patterns, `signoff sim ... --samples 4 --corner ss_cold` on commit 83dfe62 with channel_ctrl
recompiled for the long wait, outside CI). Each first strobe of the short waits lies within
0.13 mV of the same seed's first strobe after 14 us (N pass +0.03 to +0.09 mV, P pass -0.02 to
+0.13 mV), and all four seeds hold the same state both ways (23, 30, 35 and 41 half steps).
first_strobe itself runs without mismatch in CI (signoff/pending, first_strobe_mismatch).
