# Lines in the lower third end high

Lines held between 0.7 and 1.2 V while the output is still coming down from a distant code end
high. The levels bench now holds one code in every eighth of the range, each after a distant one,
and compares each with the climbing code-128 line. On the schematic at tt
(`signoff sim signoff/camstair.toml levels --corner tt`, commit df5788d) code 51 after code 241
ends 3.78 mV high, code 85 after 207 1.85 mV high and code 140 after 85 1.77 mV low, while codes
18, 113, 172, 207 and 241 stay within 0.9 mV. The row level_span allows 2 mV, the systematic share
left once the random residual of the error budget is taken out.

## Cause

amp_stair (a block deck: the amplifier on ideal switches after a staircase bus, the output starting
at 2.8 V or 0.4 V) shows the same thing without the rest of the channel. Held at 1.15 V with the
output arriving from 2.8 V, the held node rises 2.3 mV in the 90 ns after the hold, while both
follower sources of that input rise about 10 mV. The NMOS followers dominate. Driving their gates
from an ideal copy of the held node, with the PMOS followers left on the real node, cuts the rise
to 0.29 mV (the deck with that edit was a scratch copy, not kept).

Our first reading blamed the idle P pairs' gates, dragged by their tails once the output
arrives. The charge accounting in doc/notes/kick-lower-third.md shows that most of it is the
drain charge of the NMOS followers' own sinks, which sit near the edge of saturation at these
levels, so the followers are still short of their final source voltage at the hold. The held
node follows through the followers' gate capacitance. A still bus never shows it, so calibration
cannot remove it.

## What did not help

Each was one amp_stair run at tt on a scratch copy of the netlist. The 1.15 V case stayed at
2.1 to 2.6 mV with twice the current in every follower, with four times the keep-warm current, with
the P pairs' bodies on vdda instead of their tails, and with P pairs of half the width.

## Fix

The sinks are now 0.5/4 instead of 2/16. In the CI run of commit 573aba3 span gives 1.53 mV at tt,
2.11 at ss_hot, 1.89 at ss_cold, 2.56 at ff_hot and 3.10 mV at ff_cold (code 51 after 241), so
level_span stays in signoff/pending. The rest at 0.7 to 0.9 V is the falling P-pair tails
dragging the nearly-off followers (doc/notes/kick-lower-third.md, What is left).
