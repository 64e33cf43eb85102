# Amplifier layout around the held inputs

After the hold, in_a, in_b and in_c float on their 100 fF sampling capacitors for the rest of the
line, and each drives only the gates of its two followers. The amplifier is still catching up with
the ramp at that moment, so out, fb, the summing nodes, the tails and the follower sources all
keep moving, and any wiring capacitance from a held input to one of them moves the held level.
On a held node of about 146 fF, each fF to a node that moves 100 mV is worth about 0.7 mV.

## Follower rows

The first drawing placed the N followers at the bottom and the P followers near the top, so
each input ran on a metal3 spine past most of the block and shared channels with out, fb, gp
and gn. The followers now stand in two rows at the bottom, next to the sink rows:

| Row | Devices | Arrangement (dummies at both ends) |
|---|---|---|
| 2 | N followers MFNa, MFNb, MFNc, MFNf | f a b f f c a f, each under its P twin |
| 3 | P followers MFPa, MFPb, MFPc, MFPf | f a b f f c a f, one well per unit |

Both rows are placed on the P followers' pitch of 7.63 um (one guard-ringed well and the
2.05 um between wells), so that the two gates of a column face each other across one channel
and a single metal1 column joins them. The followers' sources leave on the far sides of their
rows, pn_x into the channel of the N sinks and np_x into the channel of the N input pairs.

In the channel between the rows, in_a, in_b and in_c each take one metal3 line from their
columns to their port at the right edge, with a vss metal3 line below, between and above them.
A vss metal2 plane lies under the lines and over both follower rows, with holes only at the
vias of the inputs and of fb, and vss metal1 fences stand between every two columns. The plane
is tied to the right substrate tap of the N follower row. The four fb columns leave the channel
on metal3 risers over the P followers and join on a track in the channel above. No spine may
cross the input lines, so the spines from the sink rows pass to the left of the in_a columns.

## Coupling

Coupling capacitance of each held input, summed by net, from the netlist that signoff extracts
(build/signoff/interpolating_amp/netlists/interpolating_amp.spice). Static nets are vss, vdda,
vbn and vbp. The own followers are the input's np_x and pn_x.

| Input | Own followers (fF) | Other moving nets (fF) | Other inputs (fF) | Static nets (fF) |
|---|---|---|---|---|
| in_a, before | 8.53 | 16.24 | 1.46 | 7.6 |
| in_b, before | 1.58 | 12.85 | 0.42 | 5.6 |
| in_c, before | 5.82 | 10.19 | 1.04 | 7.2 |
| in_a, now | 2.60 | 0.056 | 0.019 | 26.0 |
| in_b, now | 1.30 | 0.042 | 0.011 | 19.0 |
| in_c, now | 1.30 | 0.019 | 0.011 | 12.7 |

Before, the largest terms were in_a to fb (5.72 fF) and gn (3.81 fF), in_b to out (4.14 fF)
and gp (3.42 fF), and in_c to vm1 (2.41 fF) and vabn (2.17 fF). Now the largest term outside the
own followers is in_a to fb at 0.021 fF.

What is left to the own followers belongs to the devices as the kit's generator draws them. A
P follower's body is its source, so its gate pad and the poly beyond the diffusion lie over a
well that is np_x, which gives 0.93 fF, and 0.12 fF more goes to the source contact (1.13 fF
for each unit). An N follower's gate sees 0.17 fF of its own source contact. Both sit in parallel
with the followers' own gate-source capacitance (5.7 fF for an MFP unit and 13.6 fF for an MFN
unit at 1.6 V, tt), and np_x and pn_x move only as much as the followers' currents change.

## Hold move bench

benches/blocks/amp_hold_kick.sp runs the amplifier as a unity follower into the column load
(7 kohm and 30 pF), with both trim currents at 59 nA as in amp_dc.sp. Each input sits on an
ideal 100 fF capacitor and floats at 1.6 V from t = 0, and out starts at 1.49 V through .ic. The
row hold_move in signoff/interpolating_amp.toml takes the weighted move (2 in_a + in_b + in_c)/4
after 1 us, against at most 0.5 mV. A corner takes under 10 s on the extracted block.

| Corner | Schematic (mV) | First drawing (mV) | Now (mV) |
|---|---|---|---|
| tt | 0.003 | 34.5 | 0.009 |
| ss_hot | 0.0015 | 32.0 | 0.001 |
| ss_cold | 0.0085 | 34.1 | 0.019 |
| ff_hot | 0.004 | 34.5 | 0.012 |
| ff_cold | 0.0055 | 36.3 | 0.021 |

Note that the .ic start is harsher than a real hold. The operating point is solved with out held
110 mV low, so the output stage starts fully on and out overshoots by several hundred mV in the
first nanoseconds. The first drawing reads about four times its 8.7 mV channel figure here, so
the bench serves to find coupling, not to predict the held level.

## In the channel

The levels bench of signoff/camstair.toml was run at tt with this drawing extracted in place of
the amplifier's schematic (the sampling network and trim DAC drawn, as the configuration has
them). The held code-128 line after a climbing ramp then reads 2.15 mV against the same code on
still buses, against 0.88 mV with the schematic amplifier and 8.72 mV with the first drawing.
The weighted held inputs climb 2.89 mV in the 1 us after the hold, against 1.80 mV with the
schematic amplifier and 9.40 mV with the first drawing.

Two more runs of the same bench show where the rest comes from. Removing the couplings that
remain on the held inputs themselves changes it little, and removing every coupling between the
follower sources (np_x, pn_x) and other moving nets takes the figure only to 1.85 mV. Those
couplings are still 9 to 49 fF for each source, for example pn_a to pn_f (14.3 fF), gr (8.5 fF)
and trim_p (6.0 fF), because the sources run on long spines from the follower rows to the input
pairs and the follower source rows. The followers pass what their sources pick up to the held
inputs after the hold, which the block bench cannot see because it starts from a settled
operating point. The rest follows the extracted amplifier's slower settling and has not been
traced yet.

## Area

The row of ten P follower wells sets the width at 79.1 um, and the block measures 79.1 by
151.3 um, 11971 um2 as sign-off counts it, against 8551 um2 before. The area above the
follower rows at the right is empty. Two pairs of follower rows of six columns each would keep
the old width, at the cost of a second input channel and a joint for in_a between them.
