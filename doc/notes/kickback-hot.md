# Kickback at ss_hot

The levels bench holds code 128 once after a climbing ramp and once on buses that never move.
The two outputs should agree within 0.5 mV, and they do at four corners (0.05 to 0.22 mV in the
first whole sign-off run, commit 867a888, schematic). At ss_hot they differ by 1.28 mV, with the climbing line low.

A probe run shows the cause. It was a copy of the levels deck at ss_hot on the schematics of
commit 867a888 that also saved in_a, in_c and the followers' sources np_a and pn_a, run while
designing and not kept as a bench. While the ramp climbs, each input follower also charges the capacitance on its source (the
pair gates it drives and its own junctions) at 1.07 V/us, so it runs at a higher current and a
larger gate-source voltage than at rest. At the hold np_a sits 4.3 mV and pn_a 8.7 mV away from
their resting values. Once the capacitor is held they relax, and the change couples back through
the followers' gate-source capacitance, so in_a ends 1.6 mV low and in_c 1.0 mV low against the
still line. A still bus, as in calibration, never shows it, so the trim cannot remove it. Every
line holds on a ramp of the same slope, so it acts as a fixed offset of about 1.3 mV at ss_hot,
which the function row at ss_hot (2.80 mV) already contains.

The error scales with the source capacitance over the follower current. Ways to close it are more
follower current (about 2 uA more halves it, within the 18 uA row), smaller P-pair gates on the
follower sources, which costs offset matching, or a cascode between the followers and the pair
gates. The row stays in signoff/pending until one of them is tried.
