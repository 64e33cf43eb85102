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

In the lower third the steering gives the P pairs only their keep-warm current, so their large
gates (8 x 3 um units) hang on the NMOS followers' sources with no bootstrap from their tails.
When the output arrives after the hold the P-pair tails move, drag those gates, and the weak
followers let their sources move with them. The held node follows through the followers' gate
capacitance. A still bus never shows it, so calibration cannot remove it.

## What did not help

Each was one amp_stair run at tt on a scratch copy of the netlist. The 1.15 V case stayed at
2.1 to 2.6 mV with twice the current in every follower, with four times the keep-warm current, with
the P pairs' bodies on vdda instead of their tails, and with P pairs of half the width.

## Fix

doc/notes/kick-lower-third.md traces the 1.15 V kick mostly to the drain charge of the follower
sinks rather than to the P-pair gates, and shrinks the sinks to 0.5/4. span then meets level_span
at tt (1.45 mV). The row stays in signoff/pending until the other corners are run.
