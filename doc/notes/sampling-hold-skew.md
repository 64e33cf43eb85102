# Sampling network: hold and hold_b side by side

With the couplings onto in balanced, the extracted block still changed its pedestal by 0.79 mV
between 0.4 and 2.8 V at tt, against 0.22 mV on the schematic, and the pedestal itself rose to
0.98 mV. The positive shift was larger at 0.4 V, where the n switch dominates.

We ran the pedestal bench at tt on edited copies of the extracted netlist, each through a
temporary configuration with library.extracted pointing at it (not kept):

| Copy of the extracted netlist | pedestal change (mV) |
|---|---|
| as extracted | 0.80 |
| in to mid couplings removed | 0.80 |
| 0.96 fF added on hold_b, so that both totals agree | 0.82 |
| the 2.8 fF between hold and hold_b moved to ground | 0.57 |

The cause is the coupling between the two hold tracks, which ran next to each other across the
channel. As hold rises it lifts hold_b, which delays the fall of hold_b at the n switch against the
rise of hold at its dummy, and the dummy's compensation depends on the two edges meeting. The
two selector tracks now lie between them, which leaves 0.82 fF between hold and hold_b.

That helped less than the table promised. The whole sign-off run afterwards (`signoff run
signoff/sampling_network.toml` on commit 5fc19d3) gave 0.71 mV at tt,
0.18 at ss_hot, 0.32 at ss_cold, 1.16 at ff_hot and 1.50 at ff_cold, so the row stands in
signoff/pending. Still to try are the level shifter's edges into the extracted hold wiring
(about 10 fF on each hold net against the schematic's former 4 fF estimate) and a run of the
schematic with only the extracted hold and hold_b capacitances added, to split what the
wiring costs from what the edges cost.
