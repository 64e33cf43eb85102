# Phase margin through mid-range at low vdda

## Fault

The loop bench read the margin only at 0.4, 1.6 and 2.8 V, and the locked corners pair fast
transistors only with vdda at 3.465 V. Read every 25 mV through mid-range, the extracted core at
ff, -40 C and vdda 3.135 V had 48.91 deg at 1.45 V (crossover 1.95 MHz), under the 50 deg of
phase_margin from 1.25 to 1.52 V (`signoff sim signoff/camstair.toml loop --corner ff_cold --at
vdd=3.135` on the work tree of commit 4002309 with the finer bench). The locked corners on the
same tree, 1.2 to 1.7 V: ff_cold 50.52 deg at 1.6 V, ff_hot 52.17 at 1.7 V, tt 55.10,
ss_hot 57.09, ss_cold 57.91.

## Cause

The dip lies where the tail steering hands over between the N and P pairs, but the hand-over
itself costs little. On copies of the extracted netlist of that run at the same crossing
(scratch decks, one broken loop, not kept):

| Case | 0.4 V | 1.35 V | 1.45 V | 1.55 V | 2.8 V |
|---|---|---|---|---|---|
| free steering | 62.19 | 49.29 | 48.94 | 50.54 | 59.59 |
| steering pair's gate held at its operating point (no ac) | 62.50 | 49.57 | 48.99 | 49.23 | 59.58 |
| whole tail forced into the N pairs | 62.11 | 50.46 | 50.08 | 49.93 | |
| whole tail forced into the P pairs | | 57.32 | 56.96 | 56.77 | 59.44 |

The N path alone loses margin as the level rises: 65.3 deg at 0.4 V, 58.3 at 1.0 V and 51.6 at
1.65 V with vdda 3.465 V, and 3 to 5 deg less at 3.135 V. Its non-dominant pole is the output
stage's, set by the quiescent current, and the class-AB loop holds the output devices' gate
voltages while their drain voltages follow the output. The probe copy of MON carries 6.51 uA at
0.4 V, 1.98 uA at 1.45 V and 1.35 uA at 2.0 V at this crossing, against 2.63 uA at 1.45 V with
vdda 3.465 V. The P path has less gm (crossover 1.46 MHz) and keeps about 57 deg. So the margin
is least where the N path still carries the loop and the quiescent current has fallen, just
under vmid, and lowest when vdda is low.

## Attempts

1. More quiescent current (the feed mirrors MQS and MQK shorter, scratch copies of that run's
   extracted netlist). At 1/1.125 of their lengths the margin at 1.45 V rose to 51.53 deg, and the loop
   deck's vdda current at tt, which equals the static row within 0.02 uA there, rose from 16.91
   to 17.84 uA, 0.16 uA under the 18 uA row before any change of extraction. At 1/1.5 it gave
   56.74 deg and 19.17 uA. Not kept.
2. Larger compensation capacitors on the same copies, 15 to 17 um a side, both: 55.85 deg, the
   crossover 1.68 MHz. CC1 alone or CC2 alone gave about half of that. Both at 15.5 um: 50.73 deg;
   at 16 um: 52.47 deg.
3. Kept: CC1 and CC2 drawn 16 um a side (0.51 pF each), redrawn over the same rows, with the
   block's area unchanged at 11592 um2. `signoff run signoff/interpolating_amp.toml` passes (DRC,
   LVS, weights, hold_move).

## Result

On the extracted core of the tree committed with this note, the loop bench now reads 0.4 V,
2.8 V and every 25 mV from 1.2 to 2.0 V. At the twelve crossings of tt, ss (res and cap high)
and ff (res and cap low) with vdda 3.135 and 3.465 V and -40 and 100 C (`signoff sim
signoff/camstair.toml loop --corner tt,ss_hot,ff_cold --at vdd=3.135,3.465 --at temp=-40,100`):

| Process | -40 C, 3.135 V | -40 C, 3.465 V | 100 C, 3.135 V | 100 C, 3.465 V |
|---|---|---|---|---|
| tt | 56.98 (1.45 V) | 58.15 (1.6 V) | 57.12 (1.625 V) | 57.98 (1.8 V) |
| ss | 61.44 (1.45 V) | 62.39 (1.6 V) | 60.26 (1.65 V) | 61.00 (1.8 V) |
| ff | 52.61 (1.45 V) | 54.25 (1.625 V) | 53.93 (1.6 V) | 55.01 (1.775 V) |

The crossover at 1.6 V is 1.51 to 1.86 MHz over the twelve, about 8% lower than before at tt
and ff_cold (1.75 against 1.90 MHz, 1.86 against 2.02). At ff_hot the least
margin lies at 1.775 V, above the 1.7 V top of the first fine grid, so the grid reaches 2.0 V.
The CI run of commit 418b94a gives the same margins at the locked corners and
phase_margin_low_supply, and against the CI run of commit 32cd613: kickback 2.27 mV at ff_hot
(2.26), level_span 3.51 mV (3.57), function 2.91 mV (3.39), settling 0.96 mV at ss_cold (0.57 at
ff_hot), static current 16.93 uA (16.93). trim_recalibration is now met at every corner (32 from
power-up and after the reset at ss_cold, where it was 33 against 31). trimmed_error reads 7.20 mV
and trim_midway 1.43 mV, but on another mismatch draw: the redrawn amplifier extracts its devices
in another order, and the worst error before trim, which no capacitor moves, went from 25.90 to
20.32 mV. The cost is slew: amp_slew on the schematic gives 1.41, 1.00 and 1.20 V/us rising at
tt, ss_cold and ff_cold against 1.55, 1.11 and 1.31 on commit 4002309, and settling to 1 mV at
ss_cold 2.52 us against 2.24 us. The row phase_margin_low_supply keeps ff hot and cold at vdda
3.135 V in CI.

The lasting cure is an output quiescent current that does not fall with the output level, which
needs the replicas drawn as fingers of the output devices (signoff/pending, amp_replica_drawing).
