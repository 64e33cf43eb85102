# N-to-P offset difference

What the split-path search leaves at codes 32 and 224 is half of d, the difference between the
N path's and the P path's offsets. The mismatch budget (doc/blocks.md, section Mismatch budget)
puts sigma_d at 6.39 mV at ff_cold, on the schematic and on the drawn blocks alike, and the
trimmed error needs about 3 mV. The followers and their bias devices carry 26 of its 41 mV^2,
the pairs 8 and the summing stage 6.6.

## First attempt: the feedback side and the summing stage larger

The feedback followers and their bias devices drive no held node, so area there costs no kick.
In a scratch copy of the work tree of commit d5173f1 (netlist edited, not kept), MFPf, MSPf,
MFNf and MSNf took twice their width and twice their length (four times the area at the same
W/L), and then MN1, MN2, MNC1 and MNC2 as well. `make budget`'s bench on the schematic at ff_cold:

| Variant | sigma_d (mV) | Error without mismatch at 0.7 / 2.5 V, ff_cold (mV) |
|---|---|---|
| as built | 6.39 | +0.30 / -0.02 |
| feedback side four times the area | 5.58 | -8.96 / -9.40 |
| and the summing stage's sinks and cascodes too | 5.14 | -8.70 / -9.38 |

The budget moved as its shares said it would, but the larger devices do not match the input
side's units. Their thresholds follow length, so without mismatch d of the second variant became
-6.4 mV at tt and -14.4 mV at ss_hot (a scratch deck of the amplifier and trim DAC outside sign-off, free
steering). Each device alone moved the errors by -43 to +24 mV. doc/notes/input-stage-matching.md
found the same for larger feedback followers alone (attempt 3 there).

Drawing each feedback device as units of the input side's size, two in series and twice as many
in parallel (the same W/L and four times the area), kept the units but not their bias: the lower
unit of each series pair has its source above the upper one's, and with its body on the upper
source or on vss its threshold rises. Without mismatch d was -3.7 mV at tt, -4.8 mV at ss_hot and
-2.9 mV at ff_cold, against +0.3 to +0.7 mV as built. Neither variant was kept.

## Second attempt: the summing stage's mirror alone

MN1 and MN2 are the mirror that folds the P pairs' currents, and MNC1 and MNC2 its cascodes, so
scaling each pair together keeps the mirror balanced. At 8/8 and 8/2 (four times the area) the
paths without mismatch barely moved (d of +0.09 to +0.30 mV at ff_cold, tt and ss_hot, in the
scratch deck above), and sigma_d fell from 6.39 to 6.02 mV at ff_cold. But the mirror's gates
load its pole four times as much, and the phase margin at ff_cold fell from 53.2 to 43.1 degrees
(`signoff sim signoff/camstair.toml loop --corner ff_cold --schematic`, on a scratch copy of the
work tree of commit b1186bc and on the tree itself), worst at 0.4 V. It was not kept.

## What is left

With the feedback side and the summing stage out of the way, 26 mV^2 stays on the input side:
the held-node followers (about 10), their sinks and sources (3.3), and the pairs (7.8). Bringing
that to about 9 takes roughly three times the area on the input followers, whose gate and source
capacitance set the kick on the held nodes (doc/notes/amp-input-stage.md), and matched
geometry on the feedback side that does not shift the paths without mismatch. Equal trim gains at
the two ends would also remove the summing stage's part without any area
(doc/notes/split-path-calibration.md, section Equal trim gains by sizing).
