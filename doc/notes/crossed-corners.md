# Block decks at crossed corners

The locked corners move process, supplies, temperature and passives together: slow with both
supplies low and res and cap high, fast with both supplies high and res and cap low. The
supplies are each +-5% and independent, and the kit also has skewed processes, so a block can
meet every locked corner and still fail at a combination that none of them holds. We run the
block decks once at eight such crossings, outside CI, with `make crossed`. The crossings are in
benches/blocks/crossed.toml, which does not include the locked limits because its corners are
not the locked ones. The drawn sampling network and trim DAC run as extracted, the other three
blocks as schematics.

The amplifier had no block deck for its loop, and the channel's loop bench takes minutes a
corner. benches/blocks/amp_loop.sp breaks the loop at fb of one bare amplifier with the column
load and steps its inputs through 0.4 V, 2.8 V and every 25 mV from 1.2 to 2.0 V, in a few
seconds. At the locked ff_cold on commit 418b94a it reads 55.6 degrees on the schematic against
54.2 from the loop bench on the extracted core in the CI run of that commit. It is also in `make
blocks`.

## Crossings

In these models the kit's `fs` section makes the NMOS slow and the PMOS fast, and `sf` the
reverse. For the 5 V devices at tt currents, `sf` gives the nfet 27% more current and the pfet
29% less (|Vgs| of 1.5 and 1.8 V, L = 0.5 um). The names below follow the kit's sections.

| Crossing | Process | vdd (V) | vddd (V) | Temp (C) | res, cap | Chosen for |
|---|---|---|---|---|---|---|
| ss_cold_split | ss | 3.465 | 1.71 | -40 | high | slow and cold with the analog supply high and the logic supply low |
| ff_hot_split | ff | 3.135 | 1.89 | 100 | low | fast and hot with the analog supply low, the sampling network's droop and the comparator's off current |
| fs_hot_split | fs | 3.465 | 1.71 | 100 | typical | slow NMOS pull-down against a fast PMOS with vddd low and vdda high, the level shifter's worst fight |
| fs_cold_split | fs | 3.465 | 1.71 | -40 | typical | the same, cold |
| sf_hot_split | sf | 3.135 | 1.89 | 100 | typical | slow PMOS pull-ups with vddd high and vdda low, and N and P pairs out of balance |
| sf_cold_split | sf | 3.135 | 1.89 | -40 | typical | the same, cold |
| ss_hot_rclow | ss | 3.135 | 1.71 | 100 | low | passives against transistors: smaller MIM under slow devices |
| ff_cold_rchigh | ff | 3.465 | 1.89 | -40 | high | passives against transistors: larger MIM (compensation) under fast devices |

The passive crossings keep the supplies of the locked corner of their process, so only the
passives differ from it.

## Running it

`make crossed` runs each bench's crossings one after another, two benches at a time, with one
ngspice thread a run. The results below are from `make crossed` on commit 418b94a, with the
compensation capacitors at 0.51 pF and the loop deck reading 0.4 V, 2.8 V and every 25 mV from
1.2 to 2.0 V. The run took about 13.5 minutes on two cores beside a CI run, and build/crossed/
keeps one log for each bench. The make target fails if any simulation fails. None did. The
summary lines of amp_loop print only the first levels, so its figures below were read from the
run folders of a second run of that deck alone at each crossing.

The channel's own loop bench, on the extracted core, ran at the twelve crossings of tt, ss (res
and cap high) and ff (res and cap low) with vdda at 3.135 and 3.465 V and -40 and 100 C
(`signoff sim signoff/camstair.toml loop --corner tt,ss_hot,ff_cold --at vdd=3.135,3.465 --at
temp=-40,100` on commit 418b94a). The least phase margin is 52.6 deg at ff, -40 C, 3.135 V and
1.45 V, and the most 62.4 deg (doc/notes/phase-margin-mid-range.md).

## Results

Pedestal, droop and kickback are magnitudes. Slew is the lower of the rising and falling 20 to
80% rates. The trim step is the DAC's unit current times the amplifier's largest trim
sensitivity of 0.7, 1.6 and 2.5 V (both from the same crossing), and the range is 15.75 units
times the sensitivity at 1.6 V, where the search runs.

| Block | Figure | Target | Crossing | Figure there | Met |
|---|---|---|---|---|---|
| level_shifter | delay, worst edge | at most 3 ns | all eight | 0.77 to 1.36 ns (ss_hot_rclow) | yes |
| level_shifter | static current | leakage only | all eight | 0.03 to 3.78 nA (sf_hot_split) | yes |
| level_shifter | out low while the supplies ramp | below 0.3 V | all eight | 0.03 to 0.10 V | yes |
| sampling_network | pedestal | at most 1 mV | seven crossings | 0.54 to 0.93 mV (sf_cold_split) | yes |
| sampling_network | pedestal change, 0.4 to 2.8 V | at most 0.8 mV | seven crossings | 0.24 to 0.69 mV (sf_cold_split) | yes |
| sampling_network | droop over 1 us | at most 0.3 mV | seven crossings | 0.060 to 0.095 mV | yes |
| interpolating_amp | slew | at least 1.6 V/us | ff_hot_split, fs_hot_split, ss_hot_rclow | 1.83, 1.85, 1.90 V/us | yes |
| interpolating_amp | slew | at least 1.6 V/us | sf_hot_split, ss_cold_split, fs_cold_split, sf_cold_split, ff_cold_rchigh | 1.59, 1.05, 1.22, 0.98, 0.98 V/us | no |
| interpolating_amp | crossover with the column load | near 1 MHz | all eight | 1.23 to 2.04 MHz | no, as at the locked corners |
| interpolating_amp | phase margin, least over the levels read | at least 50 deg | all eight | 56.1 (ff_hot_split, 1.65 V) to 67.0 deg | yes |
| interpolating_amp | output from each rail | within 0.3 V | all eight | within 2.4 mV | yes |
| interpolating_amp | loop gain, least over the levels read | at least 80 dB | six crossings | 84.4 (fs_hot_split) to 98.1 dB | yes |
| interpolating_amp | loop gain, least over the levels read | at least 80 dB | sf_hot_split, ff_hot_split | 71.7, 76.4 dB | no |
| interpolating_amp | weight error | at most 2% | all eight | at most 0.087% | yes |
| interpolating_amp | kickback on a held capacitor | at most 0.5 mV | ff_hot_split, ss_hot_rclow | 0.43, 0.45 mV | yes |
| interpolating_amp | kickback on a held capacitor | at most 0.5 mV | sf_hot_split, fs_cold_split, ff_cold_rchigh, sf_cold_split, ss_cold_split, fs_hot_split | 0.52, 0.81, 0.81, 0.81, 0.82, 1.21 mV | no |
| trim_dac | step | at most 1.6 mV, hot | the four hot crossings | 1.34 to 1.41 mV | yes |
| trim_dac | range | at least +-15 mV, cold | the four cold crossings | +-16.8 to +-19.0 mV | yes |
| trim_dac | monotonic over 64 states | yes | all eight | yes, DNL at most 0.008 LSB | yes |
| comparator | every decision right at 0.2 mV, within one 35 ns strobe | yes | all eight | yes, 2.0 to 3.9 ns | yes |
| comparator | off current | under 10 nA | all eight | 0.07 to 3.16 nA (sf_hot_split) | yes |

Against the run on commit 6cdc562, two targets went from met to missed and none the other way.
The slew at sf_hot_split fell from 1.75 to 1.59 V/us, because the compensation capacitors grew
by 14% (doc/notes/phase-margin-mid-range.md), which costs about a tenth of the slew everywhere.
The loop gain at ff_hot_split reads 76.4 dB against 80.3 dB, because the deck now reads 35
levels where it read three; the capacitors do not set the gain. Both loop-gain misses lie in
mid-range, where the earlier deck did not look. The phase margin stays above 56 deg at every
crossing on the schematic, where the extracted core reads about 2 deg less at the locked
corners. The total gm spread is +-11.0 to 14.0% (fs_hot_split) against the plan's +-10%, which
the locked corners already miss (doc/blocks.md).

The pedestal of the earlier sampling network was a bowl over level, worst near 1.2 V (1.67 mV at
the locked ff_hot on 650dacb), and no switch, dummy or level shifter width flattened it. The
locked-corner runs and size trials behind that are in this note's history (commit b61f490). The
T-switch has not been read between the deck's three levels (0.4, 1.6 and 2.8 V) at the
crossings, so a bowl there would not show in the table above.

## Misses

### Amplifier loop gain with vdda low and hot

This run reads 71.7 dB at sf_hot_split and 76.4 dB at ff_hot_split, the least over the 35
levels, and the deck prints only that least. On commit 650dacb, reading 0.4, 1.6 and 2.8 V, the
loop gain at sf_hot_split was 86.1, 80.1 and 75.8 dB, and at the locked ff_hot 86.6, 89.9 and
80.8 dB. The ac gain from fb to each node at 1 Hz showed where the 5 dB went at 2.8 V. gp read
50.2 dB against 54.2 at ff_hot, and the output stage gave about 26 dB from gp at both (MOP,
42/0.5, with 0.34 V across it at sf_hot_split). The folding sources MP1 and MP2 sat 0.32 V under
vdda at both corners, so their headroom is not what differs.

| Trial on the amplifier (schematic copy, commit 650dacb) | loop gain at sf_hot_split (dB) | at ff_hot (dB) | phase margin at ff_cold (deg) |
|---|---|---|---|
| none | 75.8 | 80.8 | 52.5 |
| MPC1, MPC2 4/1 to 8/1 | 76.2 | 81.8 | |
| MPC1, MPC2 4/1 to 8/2 | 76.3 | 81.8 | 51.5 |
| MPC1, MPC2, MNC1, MNC2 4/1 to 8/2 | 78.4 | 84.7 | 49.9 |
| MOP 42/0.5 to 63/0.75 | 81.9 | 87.5 | 38.2 |
| MOP 84/1, MON 28/1 | 84.2 | 94.6 | 24.2 |

Longer output devices buy the gain and lose the phase margin, because the output pole moves
down with their gate capacitance. Longer cascodes buy too little. No size alone met 80 dB at
sf_hot_split and 50 degrees at ff_cold, so we propose none. Where in mid-range the gain is least
was not read in this run.

### Amplifier slew when cold

Every cold crossing misses 1.6 V/us, and so do the locked cold corners (1.00 V/us at ss_cold and
1.20 at ff_cold, `signoff sim benches/blocks/blocks.toml amp_slew` on commit 418b94a), and
sf_hot_split now misses by 0.01 V/us. The bias is PTAT, 22% under its 27 C value at -40 C.
ff_cold_rchigh (0.98 V/us) differs from ff_cold only in its passives, and the amplifier's only
passives are its MIM capacitors, so the larger compensation capacitors cost slew there. Its
settling to 1 mV (2.63 us up, 2.03 us down) is the longest of the set. No mending was tried here:
the slew is a target of the plan, not a row, and settling is met at every locked corner.

### Amplifier kickback

The doubled follower currents of commit 6cdc562 brought ss_hot_rclow under 0.5 mV, and it
stays there (0.45 mV), but every cold crossing reads 0.81 or 0.82 mV at 1.6 V. The worst is
fs_hot_split, 1.21 mV at 2.5 V. The row kickback of the channel is pending for the same cause
(doc/notes/kick-lower-third.md). No mending was tried here.

## Not run

- The sampling network at ff_cold_rchigh. Its larger capacitor only lowers the pedestal and the
  droop of the locked ff_cold, and the deck costs about three minutes a run.
- The channel's loop bench at the skewed processes and the passive crossings. amp_loop.sp stands
  in for it there.
- amp_match, amp_stair, comparator_offset and the sampling network's climb and span decks. They
  are longer, need mismatch samples, or cover a block being redrawn.
- Mismatch at any crossing, tt with split supplies, the skewed processes with res and cap moved,
  and any temperature between -40 and 100 C.
- The level shifter with vddd up before vdda. Its deck ramps vdda first.
- The trim DAC with its outputs at vdd - 0.3 V. The block deck holds them at 2.9 V at every
  crossing.

## Still missed

| Block | Target | Worst figure | Crossing |
|---|---|---|---|
| interpolating_amp | slew at least 1.6 V/us | 0.98 V/us | sf_cold_split, ff_cold_rchigh |
| interpolating_amp | crossover near 1 MHz | 2.04 MHz | fs_cold_split |
| interpolating_amp | loop gain at least 80 dB | 71.7 dB | sf_hot_split |
| interpolating_amp | kickback at most 0.5 mV | 1.21 mV | fs_hot_split |
| interpolating_amp | total gm spread within +-10% | +-14.0% | fs_hot_split |
