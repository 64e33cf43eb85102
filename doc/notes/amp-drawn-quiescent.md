# Output quiescent current of the drawn amplifier

The class-AB control sets the output stage's quiescent current from a stack feed through
replicas of the output devices at 1/14 of their width (MQN1 1/0.5 against MON 14/0.5, MQP1
3/0.5 against MOP 42/0.5). The drawing splits MON into 4 fingers and MOP into 12 fingers of
3.5 um, while the replicas stay single narrow devices. We think the extracted pairs no longer
match in the models' width bins and stress terms (the extracted devices carry their drawn sa, sb
and finger widths), but we have not separated the two. With the whole channel on the
extracted blocks (`signoff sim signoff/camstair.toml idle loop` on commit d7e2649, 0.25 uA
feed), the output quiescent current at tt rose from about 2.9 to 3.71 uA
and the static current from 16.86 to 18.18 uA, over the 18 uA row.

We lowered the feed by lengthening its two mirrors (MQS and MQK), which trades the static row
against the phase margin, since the output stage's gm falls with its current. Each line is the
idle bench at tt and the loop bench at the corners shown, on the extracted core: commit d7e2649
for 0.25 uA, commit 55e4327 for 0.22 uA, and a working copy of d7e2649 with the two mirrors at
2/5 and 2/10 (not kept) for 0.2 uA. The CI run of commit 7b0fad1 gave the same figures for
0.22 uA.

| Feed (MQS, MQK) | static tt (uA) | quiescent tt (uA) | phase margin ff_cold (deg) | ff_hot | tt | ss_hot | ss_cold |
|---|---|---|---|---|---|---|---|
| 0.25 uA (2/4, 2/8) | 18.18 | 3.71 | 52.97 | 55.25 | 57.77 | 59.84 | 61.58 |
| 0.22 uA (2/4.5, 2/9), kept | 17.42 | 2.94 | 50.54 | 52.62 | 55.15 | 57.04 | 59.04 |
| 0.2 uA (2/5, 2/10) | 16.87 | 2.39 | 48.27 | 50.21 | 52.76 | | |

Both rows now hold with little margin: 0.58 uA on the static current and 0.54 deg on the phase
margin at ff_cold. The lasting fix is to draw each replica as one finger of its output device's
3.5 um fingers, with the feed scaled to the new ratio, so that the quiescent current no longer
depends on the drawing.
