# Trimmed error at 0.7 and 2.5 V

The trim_mismatch bench measures, on each mismatch sample, the follower's offset at 0.7, 1.6 and
2.5 V with every trim cell off and the correction of each cell alone at each level (operating
points of the amplifier on the real trim DAC). It also measures the comparator's trip points with
swap low and high by a binary search in a transient. The channel model reads these figures, and
channel_ctrl's RTL runs its search on the model in Icarus, so the held trim is the one the logic
would hold. The errors at codes 32, 128 and 224 then follow from the table.

With `signoff sim signoff/camstair.toml trim_mismatch --corner ss_hot --samples 20 -j 2` on
commit 18575ee (schematic), the trimmed error is 0.16 to 7.63 mV, and two of the 20 samples miss
the 6 mV row (7.63 and 6.35 mV). The error at 1.6 V, where the search runs, is at most 0.27 mV
wherever the search stays inside the range. The misses are at 0.7 and 2.5 V.

| Figure, ss_hot, 20 samples | Smallest | Largest |
|---|---|---|
| trimmed error, worst of the three codes (mV) | 0.16 | 7.63 |
| trimmed error at 0.7 V (mV) | -7.63 | 6.35 |
| trimmed error at 1.6 V (mV) | -0.19 | 1.65 |
| trimmed error at 2.5 V (mV) | -4.11 | 3.90 |
| error before trim (code 16, half off) (mV) | 1.38 | 11.99 |
| largest step between adjacent states at 1.6 V (mV) | 0.27 | 0.47 |
| comparator trip, swap low (mV) | -1.28 | 2.28 |

The same command at ff_hot (`--corner ff_hot`, same commit) gives 0.07 to 8.16 mV, with three
samples over 6 mV (8.16, 7.22 and 6.37 mV). There the error at 2.5 V dominates (-8.16 to
7.22 mV), and the error at 0.7 V stays within 2.0 mV. The superposition error (all cells on
against the sum of the cells alone) is at most 0.08 mV at ss_hot and 0.23 mV at ff_hot.

## Cause

The offset changes with the level. Across the 20 samples the offset at 0.7 V less the offset at
1.6 V has a sigma of 3.2 mV, and at 2.5 V less 1.6 V 2.0 mV. The trim cancels the offset at 1.6 V
alone, so that difference is left at the ends of the range. The bench does not separate the
contributions. The steering pair moves the tail current between the two pair polarities as the
level changes, so the N and P offsets count with different weights at each end, which fits the
N-to-P estimate in signoff/pending (amp_offset_mismatch).

Two smaller effects add to it:
- The trim range is 16.7 mV at 1.6 V (all cells on against all off, mean of the samples), so
  +-8.3 mV, and the offset at 1.6 V has a sigma of about 4 mV. Three samples at each corner end
  at or near code 0, and where both passes end at code 0 the output is left 1.5 to 1.65 mV off at
  1.6 V.
- One sample (seed 17 at both corners) is not monotonic: at ss_hot, at the midscale carry, trim4
  is 0.05 mV smaller than the four lower cells and the half cell together. The units run in weak inversion, as doc/notes/trim-step.md
  expected.

A code step is about 0.53 mV at 1.6 V (trim0 alone, mean of the samples), so the DAC's 7.5 nA
differential step sees about 0.07 mV/nA. The amp_dc deck's mV/nA figure is per nA of half the
differential change, which is why the earlier estimate of 1.07 to 1.44 mV per step and a range of
16.9 mV either way was twice the real one.

## Fix

The amplifier is being redesigned with the same ports, with the N-to-P offset difference as the
target. The bench depends only on the block ports, so it judges the new amplifier unchanged. A
wider trim range (a larger unit or a sixth bit) would remove the saturated samples but not the
level dependence.
