# Trimmed error on the drawn amplifier

trim_mismatch simulates the amplifier, the trim DAC and the comparator through sign-off's
netlists, so once the amplifier was drawn it ran the extracted block with mismatch on its drawn
devices. The error after trim grew at every corner:

| Corner | Schematic amplifier, seeds over 6 mV (worst) | Extracted amplifier, seeds over 6 mV (worst) |
|---|---|---|
| ss_hot | 2 of 20 (8.38 mV) | 3 of 20 (8.25 mV) |
| ss_cold | 2 of 20 (8.79 mV) | 4 of 20 (7.71 mV) |
| ff_hot | 2 of 20 (9.97 mV) | 7 of 20 (12.21 mV) |
| ff_cold | 3 of 20 (12.28 mV) | 12 of 20 (14.28 mV) |

The schematic column is the CI run of commit 573aba3 for the first three corners, with the old
follower currents, and trim_mismatch at ff_cold on a netlist copy with the doubled follower
currents for the last. The extracted column is the CI run of commit 7b0fad1.

The search still holds the error at 1.6 V within half a step, so what grew is the change of
offset between 1.6 V and the two outer levels. More seeds failing in the same direction points to
a systematic part that the drawing added to the N-to-P offset difference, which the trim at 1.6 V
cannot remove. The drawn N and P paths differ in their followers' wells, finger widths and
distances to the well edges, and the quiescent current of the output stage also moved after
extraction (doc/notes/amp-drawn-quiescent.md). We have not yet run the extracted block without
mismatch at 0.7, 1.6 and 2.5 V to measure that systematic part, which is the next step, and the
row stays in signoff/pending.
