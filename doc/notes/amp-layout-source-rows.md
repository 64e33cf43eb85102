# Amplifier layout: doubling the follower sources

When the follower currents were doubled (commit 6cdc562), the first redraw put the 16 source
units of the PMOS followers in two rows of eight, each row f a b f f c a f. Two failures came
before the kept drawing:

- Two rows with different orders (f a b f f c a f over f c a f f a b f) left the diffusion legs
  of np_a, np_b and np_c at the same x in the channel that both rows face, and the script
  stopped on four leg conflicts. Rows facing one channel must put legs of one net at each x, so
  both rows of a facing pair now share one order.
- Rows of eight units made the source rows about twice as wide as any other row, and the
  block's bounding box grew from 7820 to 13202 um2. The kept drawing has four rows of four
  units in two mirrored pairs, (f a b f over f c a f) twice with the pairs in opposite order,
  and the sinks in two rows of one unit for each follower, which gave 8551 um2 before the
  follower rows moved.

Each step was checked with `signoff run signoff/interpolating_amp.toml` (DRC, LVS and the
weights, all passed for the kept drawing).
