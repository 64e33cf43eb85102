# Held-node kick in the lower third

Each held input of interpolating_amp drives an NMOS follower (MFNa, 2 x 2/4) whose source pn_a
feeds the P pairs. Its sink (MSNa) is a vbn copy at 0.25 uA. Between about 0.85 and 1.3 V on the
held node, pn_a sits only 0.05 to 0.4 V above vss, so the sink works at the edge of saturation
(vdsat 0.128 V). With the old 2/16 sinks the drain charge of that long channel still follows the
drain there, and the sink loads pn_a with tens of femtofarads. The follower runs in weak inversion
and cannot charge that load within the 27 ns between the last step of the staircase and the hold.
pn_a is still climbing at the hold, and as it finishes settling it pulls the held node up through
MFNa's gate-source capacitance.

The output arriving from far away is not what makes case 2 of amp_stair bad. The same 1.15 V hold
kicks as much when the output tracks the bus from the start, and the kick follows the held level,
as the table below shows.

## Operating point of the sink

MSNa at the operating point of a follower holding the level shown (tt, op of the amplifier):

| Held level (V) | Sink vds (V) | Sink vdsat (V) | Sink cdd (fF) | Sink gds (nS) |
|---|---|---|---|---|
| 0.85 | 0.047 | 0.128 | 83 | 1970 |
| 1.15 | 0.233 | 0.128 | 46 | 81 |
| 1.45 | 0.453 | 0.128 | 4.6 | 9.5 |

At 1.15 V the follower itself has gm 4.1 uS and gmb 1.6 uS, so the 46 fF of the sink alone gives
pn_a a time constant of about 8 ns, and the follower's own source and the P-pair gates add to it.

## Charge accounting of case 2

The held node keeps its charge after the hold, so its rise is set by how far the two follower
sources are from their DC values at the moment the switch opens. The small-signal capacitances
below are the BSIM4 figures at the end of the run. The sum comes to 96% of the measured rise.

| Coupling | Capacitance (fF) | Node change from hold to end (mV) | Charge (aC) | Share of held node (mV) |
|---|---|---|---|---|
| in_a to pn_a, MFNa gate-source | 26.5 | +10.16 | 269 | 1.84 |
| in_a to np_a, MFPa gate to source and body | about 12 | +4.50 | 54 | 0.37 |
| total on in_a: 100 fF + MFNa cgg 32.9 + MFPa cgg 13.1 | 146 | +2.30 (measured) | | 2.21 |

About 1.6 mV of pn_a's 10.2 mV is the follower following the held node's own rise. The rest is
pn_a's lag at the hold, about 8.5 mV. At the hold MFNa carries 292 nA against the sink's 255 nA,
and the 37 nA difference is still charging pn_a (rising at 0.46 mV/ns). The sink's drain charge
takes 22.7 nA of it, MFNa's own source charge 7.4 nA, and the P-pair gates return 4.6 nA because
their tail tp1 is rising at the same time.

## Experiments

Each run is one channel of benches/blocks/amp_stair.sp (start 2.8 V, hold at 910 ns unless
noted), with the probed nodes saved, on a scratch copy of the netlist of commit ec9abec. The
command is `signoff sim COPY/probe.toml probe --corner tt --schematic -j 1`. Ideal parts appear only
in these probe copies.

| Run | Change to the netlist | kick_2 (mV) |
|---|---|---|
| base | none | 2.29 |
| x4 | MFNa gate from an ideal copy of in_a | 0.33 |
| x5 | MFPa gate from an ideal copy of in_a | 2.06 |
| x6 | both follower gates from the copy | -0.01 |
| x3 | MPI1 and MPI2 gates from an ideal copy of pn_a | 1.82 |
| x1 | MSNa replaced by an ideal 0.239 uA sink | 0.87 |
| x2 | x1 plus a linear 46 fF from pn_a to vss | 2.24 |
| x7 | x1 plus a linear 16 fF | 1.33 |
| x9 | x1 with MPI1 and MPI2 on the copy of pn_a | 0.48 |

x1 and x2 show that the sink matters through its capacitance and not through its current or
conductance. The owners of the 2.29 mV are then:

| Owner | Share (mV) | From |
|---|---|---|
| drain charge of the sink MSNa, through MFNa's gate-source capacitance | 1.4 | base minus x1, restored by x2 |
| P-pair gates on pn_a (MPI1, MPI2) | 0.4 | x1 minus x9, base minus x3 |
| MFNa's own source capacitance | 0.15 | x9 minus the PMOS share |
| PMOS follower MFPa through np_a | 0.25 to 0.35 | x5, x4 |

The same deck with the output starting at 0.4 V gives 2.49 mV at 1.15 V and 2.79 mV with the
output starting at 1.6 V. With the output starting at 0.4 V and the hold moved to other steps:

| Held level (V) | 0.85 | 1.0 | 1.075 | 1.15 | 1.225 | 1.3 | 1.45 | 1.6 |
|---|---|---|---|---|---|---|---|---|
| 2/16 sinks (mV) | 1.69 | 2.61 | 2.74 | 2.49 | 1.93 | 1.22 | 0.20 | -0.09 |
| 0.5/4 sinks (mV) | 0.62 | 0.71 | | | | 0.47 | 0.39 | 0.28 |

## Change

The four follower sinks (MSNa, MSNb, MSNc, MSNf) go from 2/16 to 0.5/4 with the same mult. The
ratio W/L is unchanged, so they carry the same current from vbn, and their drain charge shrinks
with their area, by 16 times. All four change together so that pn_a and pn_f keep the same DC
shift. Sizes tried on the probe deck (case 2, and case 1 with the hold at 490 ns at 0.7 V):

| Sinks | kick_2 (mV) | kick_1 (mV) |
|---|---|---|
| 2/16 | 2.29 | 0.74 |
| 1/8 | 1.11 | 1.06 |
| 0.7/5.6 | 0.75 | 1.16 |
| 0.5/4 | 0.53 | 1.18 |
| 0.42/3.36 | 0.48 | 1.15 |
| 0.5/4 on the three input followers only | 0.99 | 2.17 |
| 4/8, 8/16 or 2/4 on a new 0.125 uA bias leg (weak inversion) | 2.75, 2.98, 2.26 | not run |

Moving the sinks into weak inversion at the same or larger area does not help. Only less sink
area per unit of current does.

## Results

Before is the schematic of commit ec9abec. After is the same schematic with the 0.5/4 sinks. The
block figures come from `signoff sim COPY/blocks.toml BENCH --corner tt -j 1`
(`--samples 20` for amp_match) and the channel figures from `signoff sim COPY/camstair.toml BENCH
--corner tt -j 1`, where each copy's schematic key points at a scratch folder with that netlist.
amp_stair and span were run again on the edited schematic with benches/blocks/blocks.toml and
signoff/camstair.toml and gave the same figures.

| Figure | Before | After | Target |
|---|---|---|---|
| kick_1..kick_5 (mV, amp_stair) | 0.74, 2.33, -0.09, -0.30, -0.02 | 1.18, 0.57, 0.28, -0.39, 0.16 | within 0.5 |
| level_error_mv (span) | 3.59 (code 51) | 1.45 (code 51) | at most 2 |
| span, codes 18 / 51 / 85 / 140 (mV) | -1.00 / 3.59 / 1.71 / -1.40 | -0.95 / 1.45 / -0.02 / -1.17 | |
| kickback_mv (levels) | not run | 0.04 | at most 0.5 |
| supply_ua (amp_dc) | 13.97 | 14.02 | at most 14.5 |
| slew up / down (V/us, amp_slew) | 1.73 / 2.08 | 1.61 / 2.17 | at least 1.6 |
| phase margin (deg, loop) | not run | 59.3 | at least 50 |
| residual low / high sigma (mV, amp_match) | 1.47 / 3.52 | 1.65 / 3.63 | at most 1.2 |
| offset at 1.6 V sigma (mV, amp_match) | 4.69 | 4.56 | |

The 0.5/4 sink has four times the sigma(Vth) of the pair of 2/16 units, and it shows as a small
rise of both residuals. The nominal offsets and trim steps of amp_dc do not move.

## What the change leaves

kick_1 rises from 0.74 to 1.18 mV. That hold lands at 0.7 V while the output is still falling
from 2.8 V through vmid. The NMOS follower is nearly off there (23 nA), and the steering takes tail
current away from the P pairs, so tp falls and drags pn_a through the conducting MPI gates. The
old sinks' drain charge (83 fF at 0.85 V) held pn_a against this. With the 0.5/4 sinks, driving MPI1 and MPI2 from a copy of
pn_a takes kick_1 to -0.55 mV, and driving MFNa from a copy of in_a takes it to -0.06 mV.

A 15 x 15 um MIM capacitor from sq to vdda slows the P tails and brings every amp_stair kick within
0.51 mV (0.51, 0.40, 0.31, -0.40, 0.29), but the P pairs then take over too late in the rising
slew, which falls to 1.45 V/us. It is not in the schematic. A tail that slows only its turn-off
would be the next thing to try.

Only tt was run. The change wants ss_hot and ff_cold on amp_stair, span and loop before the
level_span row leaves signoff/pending, and the kickback row at ss_hot (1.28 mV, the same follower
relaxation) should be run again with it.

## Third attempt: follower current

A probe of the levels deck at ss_hot (the row's worst corner, schematic of commit 2e97adb)
saved the held nodes and the followers' sources. In the line held after a climbing ramp, pn_a
sits 5.4 mV above its resting level at the hold, and np_a 3.6 mV. The P-pair tails move with
every bus step while the output lags by about 110 mV, and each step pushes charge into pn_a
through the pair gates. The NMOS follower can pull its source up hard but only its 0.25 uA sink
pulls it down, so pn_a rides high. After the hold the output catches up, pn_a relaxes by 6.9 mV
against 0.6 mV in the still line, and in_a ends 1.19 mV low, in_b and in_c 0.74 mV low. The
weighted sum is the 0.94 mV of the row.

More follower current recovers the source faster. We doubled the sinks and the PMOS followers'
sources by mult, which keeps every unit device and the 0.5/4 sink. The feedback followers'
sources and sinks double too, so the level shift still cancels. Each variant was a copy of the
netlist under `signoff sim COPY.toml BENCH --corner C -j 1`. The screening runs (first six
lines) used bus ladders of 48 sections, which move a held level by about 14 uV. The chosen
variant was then run at every corner on the full ladder.

| Variant (units a follower: inputs, feedback) | kickback ss_hot (mV) | level_span ff_cold (mV) | static tt (uA) |
|---|---|---|---|
| as drawn before, N 1 and 1, P 1 and 1 | 0.94 | 3.09 | 14.93 |
| N 2 and 2, P 2 and 2, feedback followers halved | 0.78 | 1.66 | 15.90 |
| N 2 and 2 only, feedback followers halved | 0.70 | 2.84 | |
| P 2 and 2 only, feedback followers halved | 1.03 | 1.88 | |
| N 3 and 3, feedback followers halved | 0.58 | 2.73 | |
| N 3 and 3, P 2 and 2, feedback followers halved | 0.66 | 1.61 | |
| N 4 and 4, P 2 and 2, feedback followers halved | 0.60 | 1.60 | 17.45 |
| N 2 and 2, P 2 and 2, feedback followers as drawn (kept) | 0.77 | 1.43 | 16.86 |

The NMOS side sets the kick at 1.6 V and the PMOS side the lower-third level, and more PMOS
current makes the kick worse, because its share had partly cancelled the NMOS share. Halving the
feedback followers' area would buy current but raise the followers' offset by about a fifth, so
the kept variant leaves them as drawn.

The kept variant on the full ladder, every corner (`signoff sim` of levels, span and loop on a
copy of the configuration with this netlist, and trim_mismatch at ff_cold over 20 seeds):

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| kickback_mv | 0.14 | 0.75 | 0.09 | 0.20 | 0.11 |
| level_error_mv | 0.81 | 1.14 | 1.02 | 1.32 | 1.44 |
| quarter_error_mv | 0.09 | 0.10 | 0.17 | 0.19 | 0.18 |
| phase_margin_deg | | | 65.2 | | 55.4 |

level_span is met at every corner and the phase margin at ff_cold rises from 52.0 to 55.4 deg.
trimmed_error at ff_cold is 12.28 mV in 20 seeds (3 over 6 mV) against 12.80 mV before. The
kickback row at ss_hot stays missed after three attempts. Current alone would need well over the
18 uA row, and what is left is the NMOS follower's one-sided drive. A follower that can also sink
hard (a flipped voltage follower), or a cascode between the followers and the pair gates, is the
next thing to try.
