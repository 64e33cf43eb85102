# Offset matching of the input stage

The trim is searched at code 128, so what is left at codes 32 and 224 is the change of offset
between levels. amp_match (a block deck) prints, for each mismatch seed, the offset at 1.6 V and
the offset left at 0.7 and 2.5 V after a current trim that zeroes the 1.6 V offset, scaled by each
level's trim sensitivity as the real trim is. Every run below was
`signoff sim ... amp_match --corner tt --samples 20` and `... amp_stair --corner tt` on the
schematic of commit df5788d, or on a scratch copy of its netlist with only the listed sizes
changed. The copies were not kept.

| Attempt | Sizes (W/L, um) | residual at 0.7 V, sigma | residual at 2.5 V, sigma | worst held-node kick (amp_stair) |
|---|---|---|---|---|
| as built | PMOS follower 1.5/3, NMOS follower 2/4, N pair 1.5/6, P pair 8/3 | 1.47 mV | 3.52 mV | 2.3 mV |
| 1, area for 2.3 mV of N-to-P sigma | 4.8/9.6, 4/8, 2.8/11.2, 11/4.2 | 0.92 mV | 2.18 mV | 72 mV |
| 2, twice the area | 2.1/4.2, 2.8/5.6, 2.1/8.4, 11/4.2 | 1.10 mV | 2.69 mV | 6.3 mV |
| 3, feedback followers alone larger | 4.8/9.6 and 6/12 on fb only | | | 45 mV systematic offset |
| 4, super-source followers | follower 6/8 with a long-L sink, shunt and source | | | rings, then ~200 ns to settle a step |

What the attempts show:

- Follower and pair area trades directly against kickback. Larger followers put more gate
  capacitance on the held node, and larger pairs load the followers' sources, so the sources are
  further from rest at the hold and relax onto the held node afterwards.
- Area alone buys less than Pelgrom's law predicts (6.6 times the area gave only 1.6 times less
  residual). Each follower's bias source adds a voltage offset of sigma(Vth) of the source times
  gm of the source over gm of the follower, and those sources (2/8 and 2/16 units in moderate
  inversion) were not scaled. Sources with long L and low gm/ID would cut that share.
- The feedback followers must be the same units as the input followers, or the level shifts no
  longer cancel.
- A super-source follower holds its follower's current constant, so slow disturbances after the
  hold would not move its source. The PMOS version can only charge its output from its source
  current, so it is no faster than a plain follower on a rising staircase, and its local loop
  needs a capacitor at the follower's drain to settle without ringing. In successive operating
  points it also found a second state at 2.5 V. It was not taken further.

None of the four meets both the 1.2 mV residual that the error budget allows and the 0.5 mV
kickback row, so trimmed_error and kickback stay in signoff/pending. The next design has to keep
the follower sources stiff against slow disturbances without slowing their response to a bus
step, and scale the follower bias sources with the followers.
