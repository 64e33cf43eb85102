# Amplifier input stage: offset by level and kickback

The interpolating amplifier is trimmed once at 1.6 V, where both the N pairs (fed by the PMOS
followers) and the P pairs (fed by the NMOS followers) work. At 0.7 V only the N path works and at
2.5 V only the P path, so what the trim leaves at those levels is, to first order, the difference
between the offsets of the two paths. Devices that sit in both paths (the summing stage, the output
stage) cancel, apart from the 20% by which the trim sensitivity at the ends differs from mid-range.

This note covers a rework of the input stage for that residual and for the held node's kickback,
and every variant tried on the way. The best candidate lowers residual_high from 3.52 to 2.86 mV
and kick_1 from 0.74 to 0.18 mV within the supply, slew and phase margin limits, but residual_low
rises from 1.47 to 1.99 mV, and both residuals, the 1.15 V kick and the levels bench's
level_error still miss their targets. The product keeps the stage of commit df5788d, because the
candidate is worse at 0.7 V at tt and ss_hot. doc/notes/input-stage-matching.md has four earlier
attempts.

## Where the residual comes from

We put a 0 V source in series with every gate of a copy of the commit df5788d netlist, stepped
each one by 1 mV at 0.7, 1.6 and 2.5 V, and weighted each step by the kit's sigma(Vth) for that
device (8.2 and 12 mV um over sqrt(W L mult)). This was a scratch deck run with ngspice at tt, not
kept as a bench. It predicts residual sigmas of 1.53 mV (low) and 4.49 mV (high), against 1.47 and
3.52 mV from 20 mismatch seeds. The largest terms of residual_high are:

| Device | Role | sigma(Vth) (mV) | Share of residual_high (mV) |
|---|---|---|---|
| MFPf | PMOS follower on fb, 4 x 1.5/3 | 2.83 | 2.35 |
| MFPa | PMOS follower on in_a, 2 x 1.5/3 | 4.00 | 1.66 |
| MFPb, MFPc | PMOS followers on in_b, in_c | 5.66 | 1.18 each |
| MSPf | source of the fb PMOS follower | 1.50 | 0.97 |
| MFNf | NMOS follower on fb | 1.45 | 0.90 |
| MNC1, MNC2 | NMOS cascodes of the summing stage, 4/1 | 4.10 | 0.79 each |
| MNI, MNF | N pair units, 1.5/6 | 2.73 | 0.53 each |
| MPI, MPF | P pair units, 8/3 | 2.45 | 0.46 each |

At 1.6 V the N path carries 68% of the gm, so the trim mostly removes the N path offset and
leaves it whole at 2.5 V. The PMOS followers are the smallest devices on the path and use the
worse PMOS coefficient, so they dominate. With perfectly flat gm and an even split at 1.6 V, each
residual would be half of sigma(N path - P path). That is about 2.9 mV for the sizes of df5788d,
so a 1.2 mV residual needs about six times the gate area on both paths.

## Why the follower area cannot simply grow

The held node sees each follower's gate-source capacitance. While the bus climbs, the follower
sources lag the gate because they must charge the pair gates, the follower's own well and the
bias device's drain. When the node is held they relax, and the change comes back through the
gate-source capacitance. In the df5788d amp_stair run (stair.dat of the 1.15 V channel), np_a and
pn_a are both 11 mV low at the hold and in_a rises 2.9 mV within the next 40 ns. A larger follower
raises its gate capacitance and its own source capacitance together, so the kick grows faster
than the matching improves: variant C (followers 3/6, larger pairs) takes kick_2 from 2.3 to
9.1 mV. More follower current at the same size did not help either (variant H). There the NMOS
follower source on in_a lagged 15.5 mV at the hold instead of 11 mV. It sits at 0.2 V, where its
sink is out of saturation, and the larger current moves it lower still.

## The best candidate

| Device | df5788d | Now | Reason |
|---|---|---|---|
| MFPf, MSPf | 4 units | 6 units | feedback side has no held node, so it can take area; 0.25 uA more |
| MSR | 4/0.5 | 12/0.5 | more of the tail to the P pairs at 1.6 V (gm split from 68/32 to 59/41) |
| MNC1, MNC2 | 4/1 | 8/2 | their offset reaches the input at 2.5 V |
| MN1, MN2 | 4/4 | 6/6 | leaks into both residuals through the gm slope |
| MKN, MKP | 2/16 | 1/16 | keep-warm from 60 to 30 nA; pays part of the feedback followers and lowers kick_1 |

The total MOS gate area grows from 1477 to 1554 um2 (W x L x mult summed over the netlist).

## Results

Before: commit df5788d. After: the candidate, a sheet kept off the product. Every run is `signoff sim CONFIG BENCH --corner tt`
on the schematic, with `--samples 20` added for amp_match. The figures before for loop and levels
come from the same commands on the df5788d netlist through a copy of signoff/camstair.toml whose
schematic key points at it.

| Figure | Run | Before | After | Target |
|---|---|---|---|---|
| residual_low sigma (mV) | blocks.toml amp_match | 1.47 | 1.99 | at most 1.2 |
| residual_high sigma (mV) | blocks.toml amp_match | 3.52 | 2.86 | at most 1.2 |
| offset at 1.6 V sigma (mV) | blocks.toml amp_match | 4.69 | 4.12 | |
| kick_1..kick_5 (mV) | blocks.toml amp_stair | 0.74, 2.33, -0.09, -0.30, -0.02 | 0.18, 2.23, 0.02, -0.26, -0.16 | within 0.5 |
| supply_ua | blocks.toml amp_dc | 13.97 | 14.34 | at most 14.5 |
| trim step at 0.7 / 1.6 / 2.5 V (mV) | blocks.toml amp_dc, 7.5 nA x trim_*_mv_per_na | 1.31 / 1.10 / 1.33 | 1.31 / 1.09 / 1.32 | 0.9 to 1.5 |
| slew up / down (V/us) | blocks.toml amp_slew | 1.73 / 2.08 | 1.67 / 2.07 | at least 1.6 |
| phase margin (deg) | camstair.toml loop | 59.1 | 57.7 | at least 55 |
| kickback_mv | camstair.toml levels | 0.16 | 0.11 | at most 0.5 |
| level_error_mv | camstair.toml levels | 3.78 (code 140: -1.77) | 3.78 (code 140: -2.06) | at most 2 |

Only amp_match was run at ss_hot and ff_cold (20 seeds; before through a copy of blocks.toml on
the df5788d netlist, after on the candidate):

| Residual sigma, low / high (mV) | ss_hot | ff_cold |
|---|---|---|
| before | 2.91 / 2.07 | 0.32 / 5.14 |
| after | 3.67 / 1.30 | 0.36 / 4.87 |

The split of gm at 1.6 V moves with the corner far more than any size changed here. At ff_cold the
N path carries nearly all of it, so residual_low vanishes and residual_high is the whole P-minus-N
difference, and at ss_hot the opposite holds. The other amplifier figures were not run at these
corners.

## Variants tried

Each variant is the df5788d netlist with the listed changes, simulated through a copy of
benches/blocks/blocks.toml whose schematic key points at the edited netlist
(`signoff sim COPY amp_stair --corner tt`). Residuals marked "lin." come from the gate-step
analysis above, not from mismatch seeds. Kicks are kick_1 to kick_5.

| Variant | Changes from df5788d | Residual low / high (mV) | Kicks (mV) | Outcome |
|---|---|---|---|---|
| A | PMOS followers 3/4, N pairs 3/3, P pairs 12/2, sources 4/16, sinks 2.5/20, MNC 8/2 | 1.17 / 3.88 lin. | 0.22, 3.19, 0.14, -0.84, -0.08 | N pairs now far stronger than P, trim sensitivity 41% higher at 2.5 V |
| S0 | steering from pn_a against a replica follower of vmid, no longer from fb | not run | 1.03, 1.99, -2.97, -0.22, -4.24 | steering moves the tails while the bus climbs near 1.6 V |
| SA | A with the steering of S0 | not run | -0.17, 3.41, -2.62, -0.77, -3.44 | as S0 |
| B2 | N pairs 2/4.5, P pairs 24/1, MSR 12/0.5, MNC 8/2 | 2.16 / 3.63 lin. | not run | gm split 59/41, still 14% slope |
| C | B2 with followers 3/6, N pairs 3/6, P pairs 24/2, MSR 16, sources 4/16, sinks 2.5/20 | 1.56 / 2.06 lin. | 5.08, 9.12, 3.74, -1.90, 1.13 | follower area against kick, as above |
| D | B2 with sources 4/16, sinks 2.5/20, MN 6/6 | 2.05 / 3.48 lin. | 0.53, 3.15, 0.39, 0.52, -0.23 | long sinks raise kick_2 |
| D2 | D with sinks back to 2/16 | not run | 0.81, 2.29, 0.56, 0.52, -0.24 | |
| D3 | D with P pairs back to 8/3 | not run | 0.62, 2.64, 0.11, 0.35, -0.68 | |
| E | D2 with wide sinks (8/4) on a new 0.125 uA bias line | not run | -0.11, 3.93, 4.07, 1.61, 3.06 | sink drain capacitance on the follower source |
| G | N pairs 9/1, P pairs 24/1, P tails 5.4/4, MSR 12 | 2.38 / 3.57 lin. | not run | flatter gm (ends within 13%) but no better residual |
| H | steering tail 2 units into one diode (1:4 mirrors), follower current doubled | not run | 0.98, 3.28, -0.69, -0.19, -0.29 | see above |
| J | H mirrors, fb followers 8 units, N pairs 2/4.5, MSR 12, MNC 8/2, MN 6/6 | 1.74 / 3.83 lin. | 1.73, 2.84, -0.26, -0.25, -0.19 | the 1:4 tail mirrors alone raise kick_1 to 2.1 |
| LP | fb to MSF through 2 Mohm and 0.5 pF, ideal and only as a probe | not run | -0.28, 3.28, 0.12, 0.19, 0.33 | a slow steering does not remove kick_2 |
| f8 | NMOS followers 0.42/20 (off below 1.2 V) | not run | 0.13, 2.12, 9.65, 0.71, 9.74 | P path too slow at 1.6 V |
| f9 | NMOS followers 1/8 | not run | 0.38, 3.86, 0.44, -0.12, 0.49 | |
| f10 | P pairs 8/1.5 | not run | 0.17, 2.20, -0.06, -0.32, 0.01 | halves P pair area |
| f11 | N pairs 1.5/3 | not run | 0.56, 2.04, -0.26, -0.26, -0.23 | halves N pair area |
| K4 | MSR 12, sources 4/16, fb PMOS followers 8 units, MNC 8/2, MN 6/6 | 1.89 / 2.62 (seeds) | 0.73, 1.30, 0.44, 0.35, -0.90 | slew up 1.55 V/us: the long sources slow the input followers' rise |
| K11 | K4 with sources back to 2/8 | 1.94 / 2.74 (seeds) | 0.25, 2.23, -0.01, -0.23, -0.34 | supply 14.63 uA |
| K11b | K11 with the vbp leg at 0.125 uA (MB3 2/16, MB4 2/8) | not run | not run | supply 15.56 uA: the L=4 copies of an L=8 diode run high |
| K12 | K11 with keep-warm 30 nA (MKN, MKP 1/16) | not run | 0.12, 2.21, 0.04, -0.24, -0.17 | supply 14.56 uA |
| candidate | K12 with 6 fb PMOS follower units instead of 8 | 1.99 / 2.86 (seeds) | 0.18, 2.23, 0.02, -0.26, -0.16 | best candidate, supply 14.34 uA |

Single changes on df5788d gave, for kicks: MSR 12 (0.43, 2.39, -0.05, -0.30, -0.35), fb
followers 8 units (0.69, 2.22, -0.29, -0.27, 0.01), PMOS followers 3/4 (1.43, 3.02, -0.02, -1.48,
0.21), sources 4/16 (1.49, 1.94, 0.25, 0.32, -0.10), a 1:4 tail mirror from a 0.5 uA steering tail
(2.08, 2.54, -0.07, -0.32, 0.01), N pairs 2/4.5 (no change). The mismatch runs of K4 and of the candidate
ran on an edited schematic rather than through a copy.

## What is left

The largest lever is the calibration point itself. The steering pair compares fb with a
half-supply divider 50 mV above 1.6 V, and how much of the tail that 50 mV moves depends on the
steering pair's slope and on the pairs' gm/ID, which move with process and temperature. A
crossover placed exactly at 1.6 V (a divider tap or a steering pair sized for it) with equal gm
on both halves there would hold the split at one half at every corner, so each residual would be
half of the N-minus-P offset at every corner. That should come before more area.

The residual target needs a larger N path without more capacitance on the held node. The open
options are a follower whose source is driven by a local loop that is compensated (the earlier
super-source-follower rang), a second, stiffer buffer between the followers and the pair gates
so that the followers themselves see only a small load, or more follower current bought from the
summing stage (MP1 and MP2 carry 2.25 uA each). kick_2 does not follow any single size tried
here and wants a probe of the 1.15 V case that saves every node of the P path. The levels bench's
level_error did not move (3.78 mV, code 51 after 241), which fits its cause being the same as
kick_2's.
