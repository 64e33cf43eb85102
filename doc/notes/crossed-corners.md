# Block decks at crossed corners

The locked corners move process, supplies, temperature and passives together: slow with both
supplies low and res and cap high, fast with both supplies high and res and cap low. The
supplies are each +-5% and independent, and the kit also has skewed processes, so a block can
meet every locked corner and still fail at a combination that none of them holds. We run the
block decks once at eight such crossings, outside CI, with `make crossed`. The crossings are in
benches/blocks/crossed.toml, which does not include the locked limits because its corners are
not the locked ones. The drawn sampling network and trim DAC run as extracted, the other three
blocks as schematics.

The amplifier had no block deck for its loop, and the channel's loop bench takes about five
minutes a corner. benches/blocks/amp_loop.sp breaks the loop at fb of three bare amplifiers
(held at 0.4, 1.6 and 2.8 V) with the column load, and takes about 10 s. At the locked ff_cold it
reads 52.5 degrees of phase margin against 52.0 from the loop bench in the CI run of commit
573aba3, and at tt 59.6 degrees and 2.02 MHz at 1.6 V against the loop bench's 59.1 degrees and
2.02 MHz in doc/blocks.md. It is also in `make blocks`.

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
ngspice thread a run. The results below are from `make crossed` on commit 650dacb. It took
36.2 CPU-minutes (19.8 minutes on two cores), and build/crossed/ keeps one log for each bench.
The make target fails if any simulation fails. None did, and every operating point converged.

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
| sampling_network | pedestal | at most 1 mV | sf_cold_split | 0.96 mV | yes |
| sampling_network | pedestal | at most 1 mV | ss_cold_split, sf_hot_split, ss_hot_rclow, fs_cold_split, ff_hot_split, fs_hot_split | 1.05, 1.07, 1.07, 1.33, 1.36, 1.40 mV | no |
| sampling_network | pedestal change, 0.4 to 2.8 V | at most 0.8 mV | ss_cold_split | 0.797 mV | yes, by 3 uV |
| sampling_network | pedestal change, 0.4 to 2.8 V | at most 0.8 mV | sf_hot_split, fs_cold_split, sf_cold_split, fs_hot_split, ss_hot_rclow, ff_hot_split | 1.00, 1.03, 1.05, 1.13, 1.19, 1.38 mV | no |
| sampling_network | droop over 1 us | at most 0.3 mV | seven crossings | 0.059 to 0.095 mV | yes |
| interpolating_amp | slew | at least 1.6 V/us | ff_hot_split, fs_hot_split, sf_hot_split, ss_hot_rclow | 2.12, 2.12, 1.84, 2.21 V/us | yes |
| interpolating_amp | slew | at least 1.6 V/us | ss_cold_split, fs_cold_split, sf_cold_split, ff_cold_rchigh | 1.19, 1.38, 1.11, 1.11 V/us | no |
| interpolating_amp | crossover with the column load | near 1 MHz | all eight | 1.41 to 2.25 MHz | no, as at the locked corners |
| interpolating_amp | phase margin | at least 50 deg | all eight | 53.9 (ff_hot_split) to 63.9 deg | yes |
| interpolating_amp | output from each rail | within 0.3 V | all eight | within 2.2 mV | yes |
| interpolating_amp | loop gain | at least 80 dB | seven crossings | 80.3 (ff_hot_split) to 99.0 dB | yes |
| interpolating_amp | loop gain | at least 80 dB | sf_hot_split | 75.8 dB | no |
| interpolating_amp | weight error | at most 2% | all eight | at most 0.085% | yes |
| interpolating_amp | kickback on a held capacitor | at most 0.5 mV | all eight | 0.59 (ff_hot_split) to 1.11 mV (fs_hot_split) | no |
| trim_dac | step | at most 1.6 mV, hot | the four hot crossings | 1.34 to 1.41 mV | yes |
| trim_dac | range | at least +-15 mV, cold | the four cold crossings | +-17.0 to +-22.1 mV | yes |
| trim_dac | monotonic over 64 states | yes | all eight | yes, DNL at most 0.008 LSB | yes |
| comparator | every decision right at 0.2 mV, within one 35 ns strobe | yes | all eight | yes, 2.0 to 3.9 ns | yes |
| comparator | off current | under 10 nA | all eight | 0.07 to 3.16 nA (sf_hot_split) | yes |

The phase margin also stays above the 55 degrees kept for the extracted amplifier's wiring
except at ff_hot_split (53.9) and sf_cold_split (55.0). The total gm spread is +-11.3 to 14.7% (fs_hot_split) against the plan's +-10%, which the locked
corners already miss (doc/blocks.md).

## Misses

### Sampling network pedestal

The same deck on the extracted block misses at the locked corners as well, so the crossings
are not what breaks it. We ran it at three locked corners from a scratch copy of crossed.toml
with the locked corners added (`signoff sim build/trial/diag_a.toml sampling_network --corner
CORNER`, commit 650dacb):

| Locked corner | pedestal (mV) | change over level (mV) |
|---|---|---|
| ss_cold | 0.80 | 0.70 |
| ss_hot | 0.90 | 0.86 |
| ff_hot | 1.61 | 1.45 |

Against its nearest locked corner, a crossing adds a few tenths of a millivolt at most.
ss_cold_split reads 0.80 mV of change against 0.70 at ss_cold, and a pedestal of 1.05 mV against
0.80, so there the higher vdd alone takes the pedestal over 1 mV. ss_hot_rclow reads 1.19 against
0.86 at ss_hot (the smaller MIM), and ff_hot_split 1.38 against 1.45 at ff_hot.

The pedestal is worst in the middle of the range, not at its ends. Path a, code 0, read 150 ns
after the hold at the locked ff_hot:

| Level (V) | 0.4 | 0.8 | 1.2 | 1.6 | 2.0 | 2.4 | 2.8 |
|---|---|---|---|---|---|---|---|
| pedestal (mV) | -0.28 | -1.15 | -1.67 | -1.59 | -1.21 | -0.75 | -0.23 |

The sign-off row pedestal_span in signoff/sampling_network.toml reads 0.4 and 2.8 V only, so it
passes (0.27 mV at ff_hot in the CI run of commit 573aba3) while the middle of the range is 1.4 mV
away. That bench (sampling_network_span.sp) should also read 0.8, 1.2, 1.6, 2.0 and 2.4 V.

We looked for a size that flattens the bowl, on copies of the extracted netlist at ff_hot, with
the deck above (path a and code 0, so the change over level is over these seven levels):

| Change (all three paths) | 0.4 V | 1.2 V | 1.6 V | 2.8 V | change over level (mV) |
|---|---|---|---|---|---|
| none | -0.28 | -1.67 | -1.59 | -0.23 | 1.44 |
| n switch 0.92 to 0.84 um | 1.46 | -0.15 | -0.25 | 0.60 | 1.72 |
| p switch 0.84 to 1.0 um | 0.88 | -0.46 | -0.09 | 2.68 | 3.14 |
| n dummy 0.42 to 0.5 um | 3.40 | 1.31 | 1.01 | 1.39 | 2.39 |
| level shifter output stages twice as wide | -0.61 | -1.60 | -1.45 | 0.08 | 1.68 |
| level shifter output stages four times as wide | 0.32 | -1.10 | -0.96 | 1.02 | 2.12 |

Each width moves the whole curve by its gate's coupling to the held node, by 1 to 4 mV, and
faster hold edges move it too, but none of them changes the bowl. A linear fit of the three
widths to these runs, with every pedestal within 1 mV, leaves at least 1.32 mV. The node is
settled before the hold (within 0.02 mV at 0.4, 1.6 and 2.8 V), so the bowl is charge that the
fixed dummies do not track over level. We have not isolated it further. No size alone mends
it, so we propose none. The fix belongs to the sampling network's redesign, and it should be
judged over the whole range at ff_hot.

### Amplifier loop gain at sf_hot_split

The loop gain is lowest for the 2.8 V copy. At sf_hot_split it is 86.1, 80.1 and 75.8 dB at 0.4,
1.6 and 2.8 V, against 86.6, 89.9 and 80.8 dB at the locked ff_hot, which passes by 0.8 dB.
The ac gain from fb to each node at 1 Hz shows where the 5 dB goes at 2.8 V. gp reads 50.2 dB
against 54.2 at ff_hot, and the output stage gives about 26 dB from gp at both (MOP, 42/0.5,
with 0.34 V across it at sf_hot_split). The folding sources MP1 and MP2 sit 0.32 V under vdda at
both corners, so their headroom is not what differs.

| Trial on the amplifier (schematic copy) | loop gain at sf_hot_split (dB) | at ff_hot (dB) | phase margin at ff_cold (deg) |
|---|---|---|---|
| none | 75.8 | 80.8 | 52.5 |
| MPC1, MPC2 4/1 to 8/1 | 76.2 | 81.8 | |
| MPC1, MPC2 4/1 to 8/2 | 76.3 | 81.8 | 51.5 |
| MPC1, MPC2, MNC1, MNC2 4/1 to 8/2 | 78.4 | 84.7 | 49.9 |
| MOP 42/0.5 to 63/0.75 | 81.9 | 87.5 | 38.2 |
| MOP 84/1, MON 28/1 | 84.2 | 94.6 | 24.2 |

Longer output devices buy the gain and lose the phase margin, because the output pole moves
down with their gate capacitance. Longer cascodes buy too little. No size alone meets 80 dB at
sf_hot_split and 50 degrees at ff_cold, so we propose none. The miss is 4.2 dB at one crossing,
and the amplifier's redesign should carry sf_hot_split in its loop runs.

### Amplifier slew when cold

Every cold crossing misses 1.6 V/us, and so do the locked cold corners on this commit (1.15 V/us
at ss_cold and 1.36 at ff_cold, `signoff sim benches/blocks/blocks.toml amp_slew --corner
CORNER`). The bias is PTAT, 22% under its 27 C value at -40 C, and no hot crossing misses.
ff_cold_rchigh (1.11 V/us) differs from ff_cold only in its passives, and the amplifier's only
passives are its MIM capacitors, so the larger compensation capacitors cost 18% of the slew there.
Its settling to 1 mV (2.24 us up, 2.04 us down) is the longest of the set. No mending was tried
here. The amplifier is being redesigned, and the slew target was already open.

### Amplifier kickback

amp_kick reads 0.78 mV at the locked tt on this commit (`signoff sim benches/blocks/blocks.toml
amp_kick --corner tt`), so every crossing missing 0.5 mV repeats a known miss. The worst are
fs_hot_split (1.11 mV at 2.5 V) and ss_hot_rclow (0.92 mV at 1.6 V). The row kickback of the
channel is pending for the same cause (doc/notes/kick-lower-third.md). No mending was tried here.

## Not run

- The sampling network at ff_cold_rchigh. Its larger capacitor only lowers the pedestal and the
  droop of the locked ff_cold, and the deck costs about three minutes a run.
- The channel's loop bench. amp_loop.sp stands in for it at the crossings.
- amp_match, amp_stair, comparator_offset and the sampling network's climb and span decks. They
  are longer, need mismatch samples, or cover a block being redrawn.
- Mismatch at any crossing, tt with split supplies, the skewed processes with res and cap moved,
  and any temperature between -40 and 100 C.
- The level shifter with vddd up before vdda. Its deck ramps vdda first.
- The trim DAC with its outputs at vdd - 0.3 V. The block deck holds them at 2.9 V at every
  crossing.
