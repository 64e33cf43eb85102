# N/P split at the calibration level

The trim is searched at code 128 (fb = 1.6 V). At that level both input paths work, and the
trim removes a gm-weighted mix of their offsets. At 0.7 V only the N pairs work and at 2.5 V only
the P pairs, so the residual at each end is the other path's share of the N-minus-P offset
difference. With an even split at every corner each residual would be about half of
sigma(N - P). The steering pair (MSF on fb, MSR on vmid, from tail MST) sets the split, and with
MSF and MSR at 4/0.5 it is a weak-inversion pair whose transition is about 200 mV wide. vmid is
vdda/2 from the pfet diode divider, so it moves by 82 mV with the supply, and the split at
1.6 V swings from 44% N at ss_hot to 91% N at ff_cold.

This note covers the candidates tried for an even split. Every run uses the schematic netlist of
commit 2a6d95a (`make netlists`), edited in a scratch folder, and is simulated through a copy of
benches/blocks/blocks.toml (and of signoff/camstair.toml for loop) whose schematic key points at
that folder.

## Measuring the split

The split by gm comes from a probe deck, not kept as a bench, on a copy of the netlist where the
gates of the NMOS followers MFNa, MFNb and MFNc go through 0 V sources. At each level we step all
three inputs by 1 mV, then only those sources by 1 mV, and the N share is one minus the ratio of
the two output steps. It reads 68% at tt, which agrees with the gate-step figure in
doc/notes/amp-input-stage.md. Command: `signoff sim COPY/blocks.toml probe --corner C -j 1`.

| N share of gm (%) | 0.7 V | 1.3 V | 1.5 V | 1.6 V | 1.7 V | 1.9 V | 2.2 V | 2.5 V |
|---|---|---|---|---|---|---|---|---|
| 2a6d95a, tt | 99.3 | 95.8 | 88.6 | 68.3 | 39.2 | 7.1 | 3.5 | 0.1 |
| 2a6d95a, ss_hot | 98.5 | 93.3 | 68.4 | 44.4 | 22.8 | 6.1 | 1.9 | 0.0 |
| 2a6d95a, ff_cold | 99.8 | 96.7 | 95.4 | 91.0 | 68.1 | 9.8 | 5.4 | 0.5 |
| W4, tt | 99.4 | 76.9 | 57.9 | 49.1 | 39.6 | 20.6 | 3.8 | 0.1 |
| W4, ss_hot | 98.2 | 60.5 | 46.3 | 39.6 | 32.7 | 17.4 | 2.3 | 0.0 |
| W4, ff_cold | 99.8 | 94.1 | 77.1 | 65.2 | 52.9 | 25.4 | 5.6 | 0.5 |

## Candidates

### Wide steering pair

A longer, narrower steering pair in strong inversion widens the transition, so the 82 mV move
of vmid shifts the split less. Headroom limits how far this can go. At fb = 2.5 V the whole tail
flows through MSR, and st must stay below vdda by MST's saturation voltage at ss_hot (3.135 V,
vmid at 1.5675 V). The probe prints that margin (vdda minus st at 2.5 V).

| Variant | MSF | MSR | N share at 1.6 V, tt / ss_hot / ff_cold (%) | MST margin at 2.5 V, ss_hot (mV) |
|---|---|---|---|---|
| 2a6d95a | 4/0.5 | 4/0.5 | 68.3 / 44.4 / 91.0 | not printed |
| W1 | 2/3 | 2/3 | 60.3 / 48.3 / 79.0 | 202 |
| W2 | 1/4 | 1/4 | 57.8 / 50.4 / 70.8 | 79 |
| W3 | 1/4 | 1.5/4 | 52.8 / 44.0 / 67.9 | 112 |
| W4 | 1/4 | 2/4 | 49.1 / 39.6 / 65.2 | 145 |
| W5 | 1/4 | 3/4 | 43.9 / 33.8 / 61.6 | 208 |

A wider MSR than MSF does two things. It moves the crossover down to 1.6 V at tt, and it gives
MSR the headroom that W2 lacks at 2.5 V. W4 keeps the split within 40 to 65% at these three
corners, against 44 to 91% today. The idle polarity keeps at most 0.5% of the gm at 0.7 and
2.5 V, as today, and at 2.2 V at most 5.6% (today 5.4%), so the ends are not affected.

The remaining spread does not come only from vmid. Holding vmid at 1.65 V at every corner would,
estimated from the slopes of the W4 rows, leave the split near 45% at ss_hot and 55% at ff_cold, so about
half of what is left is the move of vmid and half is the pairs' gm/ID changing with the corner.

### A vmid that does not follow vdda

We replaced the divider by a current source (2/4 pfet at vbp, 0.25 uA) into a stack of two nfet
diodes, on top of W4, to get a vmid set by device thresholds rather than by vdda.

| Variant | Stack (each nfet) | vmid, tt / ss_hot / ff_cold (V) | N share at 1.6 V, tt / ss_hot / ff_cold (%) |
|---|---|---|---|
| V3 | 1/4 | 2.18 / 2.16 / 2.21 | 93.9 / 92.1 / 96.1 |
| V1 | 2/4 | 2.05 / 1.97 / 2.12 | 86.8 / 77.2 / 95.9 |
| V2 | 4/4 | 1.94 / 1.82 / 2.05 | 76.5 / 61.6 / 95.0 |

Body effect puts the stack well above 1.6 V, but the stack width would only fix the level. What
rules this out is the direction of the move. The stack sits 230 mV higher at ff_cold than at
ss_hot (the cold threshold outweighs the fast process), while an even split wants vmid lower at
ff_cold than at ss_hot. The divider moves 165 mV the same wrong way, so a threshold-based vmid is
worse than the divider. No V variant was run beyond the probe.

## W4 figures

amp_match is `signoff sim COPY/blocks.toml amp_match --corner C --samples 20 -j 1`, the others
`signoff sim COPY/blocks.toml BENCH --corner tt -j 1` and `signoff sim COPY/camstair.toml loop
--corner C -j 1`. The figures before come from the same commands on benches/blocks/blocks.toml
at commit 2a6d95a, except the tt phase margin, which is the 59.1 deg of
doc/notes/amp-input-stage.md.

| Residual sigma, low / high (mV) | tt | ss_hot | ff_cold |
|---|---|---|---|
| 2a6d95a | 1.47 / 3.52 | 2.91 / 2.07 | 0.32 / 5.14 |
| W4 | 2.61 / 2.34 | 3.11 / 1.84 | 1.77 / 3.43 |

| Figure (tt unless named) | 2a6d95a | W4 | Target |
|---|---|---|---|
| supply_ua (amp_dc) | 13.97 | 14.32 | at most 14.5 |
| trim at 0.7 / 1.6 / 2.5 V (mV/nA, amp_dc) | 0.174 / 0.146 / 0.177 | 0.176 / 0.146 / 0.180 | |
| gm_spread_pct (amp_dc) | 10.1 | 10.5 | |
| slew up / down (V/us, amp_slew) | 1.73 / 2.08 | 1.68 / 1.99 | at least 1.6 |
| kick_1..kick_5 (mV, amp_stair) | 0.74, 2.33, -0.09, -0.30, -0.02 | 0.18, 2.71, -0.77, -0.33, -0.44 | within 0.5 |
| phase margin, tt (deg, loop) | 59.1 | 58.0 | at least 55 |
| phase margin, ff_cold (deg, loop) | not run | 51.4 (53.1 at 0.4 V, 60.4 at 2.8 V) | at least 55 |

The supply rises by 0.35 uA because the P side of the steering mirror costs 1.5 times its current
(MDP2 and MDQ) and now carries half the tail at 1.6 V.

The worst residual over the three corners falls from 5.14 to 3.43 mV, and each corner's residuals
are now within a factor of two of each other. The sum of the two residuals at a corner barely
moves (about 5 mV at tt), as expected, because the split only divides the N-minus-P difference
between the ends. Reaching the 1.2 mV target still needs that difference to shrink.

W4 loses at the hold near 1.6 V. kick_3 and kick_5 (code 128 after a climb and after a fall)
grow from under 0.1 mV to 0.77 and 0.44 mV, and kick_2 from 2.33 to 2.71 mV. With half of the gm
on the P pairs at 1.6 V, the NMOS followers' relaxation after the hold now reaches the output as
much as the PMOS followers' does. The wider steering may also keep moving the tails while fb
settles. We did not separate these two causes.

## Recommendation

W4 is not put into the schematic, because it breaks the 0.5 mV kick at 1.6 V. The split itself
is worth taking, since it lowers the worst residual by a third and keeps slew and the tt phase
margin. W4 misses the 55 deg phase margin at ff_cold (51.4 deg at 1.6 V). The loop was not run
at ff_cold on 2a6d95a, so whether W4 lowers it is still open. The next step is to find what drives kick_3 in W4 (a probe of st, sn and sp and of the
P-path follower sources across the hold at 1.6 V), then to try W4 with slower steering (a
capacitor on st or on the sn and sp diodes) or with the N pairs' share restored only after the
hold. The corner dependence of the pairs' gm/ID is the other half of the remaining spread, and
a vdda-independent vmid can only be made from a reference the block does not have today (a tap
of the level reference at 1.6 V would be the natural one).

The scratch netlists are the netlist of 2a6d95a with only the sizes in the tables changed.
