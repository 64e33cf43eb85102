# Trim DAC not monotonic at every mismatch seed

The trim DAC is meant to be monotonic over all 64 (code, half) states at every corner and every
mismatch seed. Without mismatch it is, with at least 3.52 nA between neighbouring states on the
extracted layout at every corner. A mismatch run of the sign-off bench, `signoff sim
signoff/trim_dac.toml trim_dac --corner tt --samples 30 -j 1` on the extracted layout of commit
29c2372, found one seed of 30 (sample 29) with a step of -0.24 nA. A copy of that sample's deck,
run by hand in its run folder with signoff's start-up file and printing every step under
1.5 nA, placed the reversal between states 31 and 32. The same command with `--schematic` gave
30 monotonic seeds, the smallest step being 0.96 nA. The units are separate instances in both
netlists, so both runs draw from the same device statistics, but the devices come in another
order and each seed lands on different units.

State 31 is code 15 with the half cell on, and state 32 is code 16 without it, so 16 units of
bit 4 replace 15 units of bits 0 to 3 and the half cell, and half a unit (3.75 nA differential)
is left nominally. The 0.42/20 units run in weak inversion, where each unit's current follows
its own threshold, and the errors of all 31 units add on this one step. One seed in 30 is about
what a step two sigma clear of zero gives, so a few percent of channels will see this step
reverse.

A reversal of 0.24 nA is 0.04 mV at the amplifier's input, against a 1.07 mV code step. For
about one reversal in 100,000 channels the step must sit about 4.3 sigma clear, which needs
roughly five times the unit gate area, since the sigma falls as one over the square root of the
area. The 300 um2 area target cannot hold that. A segmented bit 4 is the other way. Neither is
done yet. The row on the layout judges the corners without mismatch, and the trimmed_error row,
once its model is built, will judge the search with each seed's steps.
