# Blocks

Each leaf block is a hand-edited xschem schematic, with the
reason for each size beside the device. The figures here come from `make blocks` at commit efdce27 (the decks in `benches/blocks/`, each
at every corner, on schematics whose netlists are unchanged since commit 867a888) unless a
paragraph says otherwise. They are design figures, and sign-off judges only the channel benches.

## level_shifter

A 1.8 V inverter on vddd makes the complement of `in`. The cross-coupled pair is unequal on
purpose: the xa side has a strong load and no pull-down until vddd is up (a series NMOS gated by
vddd), and a MOS capacitor lifts xa with vdda, so the shifter powers up with `out` low and
`outb` high and no static path. Two inverter stages and an always-on pass gate give `out` and
`outb` within about 30 ps of each other, which the sampling network's dummies rely on.

| Figure (20 fF per output) | tt | ss_hot | ss_cold | ff_hot | ff_cold | Target |
|---|---|---|---|---|---|---|
| delay, in rising (ns) | 0.65 | 0.89 | 0.70 | 0.62 | 0.48 | at most 3 |
| delay, in falling (ns) | 1.02 | 1.36 | 1.09 | 0.96 | 0.77 | at most 3 |
| static current (nA) | 0.05 | 0.26 | 0.03 | 1.81 | 0.03 | leakage only |
| out during the supply ramp, peak (V) | 0.07 | 0.06 | 0.10 | 0.04 | 0.08 | below 0.3 |

## sampling_network

Each path is now a T-switch: the selector, an outer switch (n 4/0.5, p 8/0.5) from mid_x to a
middle node t_x, the sampling switch with its dummies from t_x to in_x, and the capacitor. Three
inverters inside the block make the outer switch's late controls from hold_b, so it opens about
2 ns after the sampling switch and t_x stops following the climbing buses. The drawn block
(815.9 um2) passes DRC and LVS, and its held nodes move 0.83 to 1.19 mV over 1 us of climbing
buses instead of 7.3 to 9.2 mV (extracted, `signoff run signoff/sampling_network.toml` on commit
c02bd09 and again in the CI run of commit 7b0fad1) (doc/notes/sampling-isolation.md, section Drawn T-switch, with the
sizes and the runs). The rest of this section describes the earlier design, from which the
selector, the sampling switch and the capacitor are unchanged.

Each of the three paths was a 2:1 CMOS selector (n 4/0.5, p 8/0.5), a CMOS sampling switch
(n 0.92/0.5, p 0.84/0.5) with 0.42/0.5 dummies on the capacitor side, and a 6.92 x 6.92 um
cap_mim_m3_1 (100 fF). Path c has the same selector with its gates tied to pass vrn, so all three
paths inject the same charge. The table below is the schematic with 4 fF of estimated wiring on
each hold net and the n switch at 0.84 um, and it was not rerun after the switch grew.

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | Target |
|---|---|---|---|---|---|---|
| pedestal, worst (mV) | 0.23 | 0.29 | 0.23 | 0.46 | 0.56 | at most 1 |
| pedestal change, 0.4 to 2.8 V (mV) | 0.37 | 0.36 | 0.31 | 0.70 | 0.73 | at most 0.8 |
| droop over 1 us (mV) | 0.068 | 0.070 | 0.060 | 0.082 | 0.082 | at most 0.3 |
| pedestal difference between paths (mV) | 0.16 | 0.09 | 0.13 | 0.20 | 0.28 | |

The block is drawn by layout/sampling_network.tcl (`make layout`, picture in
doc/sampling_network-layout.png). The three paths are identical columns at the capacitor pitch
of 8.78 um, with the nfets at the bottom, four gate tracks above them and the pfets in one nwell
on top. The capacitors lie over the gate tracks and the pfets, and their bottom plates form one
vss sheet that shields the top plates from the wiring below. A dummy bottom-plate contact left
of path a gives every capacitor the same neighbours. The cell measures 28.53 x 13.58 um in Magic
(387 um2), and signoff reports an area_um2 of 400.03. Its own configuration,
signoff/sampling_network.toml, passes DRC (KLayout and Magic), LVS and its row on the extracted
block at every corner (`signoff run signoff/sampling_network.toml` on commit 0bbde14). That
bench reads 0.4 and 2.8 V only, so its pedestal is the worst over two levels, not three as in
the table above.

| Extracted, 0.4 and 2.8 V | tt | ss_hot | ss_cold | ff_hot | ff_cold | Target |
|---|---|---|---|---|---|---|
| pedestal change (mV) | 0.37 | 0.70 | 0.60 | 0.27 | 0.71 | at most 0.8 |
| pedestal, worst (mV) | 0.56 | 0.73 | 0.69 | 0.37 | 0.42 | at most 1 |

The drawn hold wiring is what set the n switch's width. Its load and its coupling onto the held
nodes lift the pedestal at 0.4 V, and the margin is now about 0.1 mV at ss_hot and at ff_cold,
which pull in opposite directions. doc/notes/sampling-hold-coupling.md and
doc/notes/sampling-hold-skew.md give the runs.

The buses climb on at 1.07 V/us after the hold, and the drawn block's held nodes follow them.
The climb row reads each held node 1 us after the hold while both buses climb 1.09 V, and it is
still open. The run below is `signoff run signoff/sampling_network.toml -j 2` on commit 9e6b16e,
which took 16.4 CPU-minutes (8.3 minutes on two cores). The schematic moves 0.067 mV at tt.

| Extracted, 0.4 and 2.8 V | tt | ss_hot | ss_cold | ff_hot | ff_cold | Target |
|---|---|---|---|---|---|---|
| pedestal change (mV) | 0.37 | 0.70 | 0.60 | 0.27 | 0.71 | at most 0.8 |
| held movement over 1 us, buses climbing (mV) | 8.19 | 7.27 | 7.29 | 9.21 | 9.24 | at most 0.3 |

Each in_x couples 0.50 fF to mid_x and 0.39 fF to vrn and vrp. The switches' own contacts account
for 0.165 fF of that, which alone is worth 1.56 mV, so the fix needs a circuit change as well as
a redraw. doc/notes/sampling-hold-climb.md gives the breakdown and the first trial.

## interpolating_amp

Each held capacitor drives a PMOS follower into the N pairs and an NMOS follower into the P
pairs, and `fb` drives an equal pair of followers, so the level shifts cancel. The pairs are four
units per polarity (in_a two, in_b and in_c one each). A steering pair compares `fb` with vmid,
half the supply from two PMOS diodes above threshold, and moves the tail current between the
polarities. During the search, switches on the steering pair's drains and on the keep-warm
sources force the whole tail into one polarity (doc/notes/split-path-calibration.md). The pairs fold into a
cascode summing stage with a class-AB output, compensated by two 0.51 pF MIM capacitors. The trim
currents enter at the folding nodes under the PMOS cascodes, about 3.0 V at tt.

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | Target |
|---|---|---|---|---|---|---|
| supply with ibias (uA) | 13.97 | 18.96 | 11.82 | 16.82 | 9.60 | 14.7 at tt |
| offset at 0.4 / 1.6 / 2.8 V (mV) | -0.04 / -0.11 / -0.54 | -0.06 / -0.27 / -0.75 | -0.02 / -0.09 / -0.22 | -0.11 / -0.19 / -1.62 | -0.04 / -0.05 / -0.43 | |
| trim sensitivity at 0.7 / 1.6 / 2.5 V (mV/nA) | 0.174 / 0.146 / 0.177 | 0.183 / 0.143 / 0.169 | 0.166 / 0.148 / 0.182 | 0.180 / 0.158 / 0.174 | 0.168 / 0.153 / 0.191 | |
| total gm spread, 0.4 to 2.8 V (+-%) | 10.1 | 13.9 | 11.2 | 12.3 | 13.3 | 10 |
| weight error (%) | 0.02 | 0.06 | 0.08 | 0.05 | 0.08 | at most 2 |
| slew up / down (V/us) | 1.73 / 2.08 | 1.94 / 2.38 | 1.21 / 1.39 | 2.37 / 3.06 | 1.46 / 1.73 | at least 1.6 |
| settling to 1 mV after a full step, up / down (us) | 1.65 / 1.51 | 1.53 / 1.42 | 2.05 / 2.01 | 1.44 / 1.20 | 1.88 / 1.66 | |
| kickback with ideal inputs, worst level (mV) | 0.43 | 0.99 | 0.30 | 1.54 | 0.59 | at most 0.5 |
| output lag at the hold, 1.6 V (mV) | 82 | 102 | 93 | 76 | 70 | |

Since commit 6cdc562 every follower has twice the current (its sources or sinks doubled by
mult, the feedback followers' with them), 1.9 uA more in all at tt (idle on the schematics, a netlist copy on commit 2e97adb), which settles the follower
sources before the hold (doc/notes/kick-lower-third.md, section Third attempt). The tables in
this section predate it. Since commit 9cfb9e0 the NMOS followers' sinks are 0.5/4 instead of 2/16, the same current with a
sixteenth of the drain charge, which cuts the held-node kick in the lower third
(doc/notes/kick-lower-third.md). The table above was run before that change and with 0.45 pF
compensation capacitors. The attempts at a new input stage are in doc/notes/input-stage-matching.md,
doc/notes/amp-input-stage.md and doc/notes/calibration-split.md.

The loop bench reads the margin at 0.4 V, 2.8 V and every 25 mV from 1.2 to 2.0 V on the
extracted core (CI run of commit 418b94a). It gives 58.5, 60.3, 61.4, 55.0 and 54.2 degrees at tt,
ss_hot, ss_cold, ff_hot and ff_cold, each least between 1.45 and 1.775 V, and 53.9 and 52.6
degrees at ff hot and cold with vdda at 3.135 V. The crossover at 1.6 V is 1.75, 1.60, 1.57, 1.79
and 1.86 MHz, the loop gain at 0.4, 1.6 and 2.8 V 77.3 dB (ff_hot) to 95.9 dB (ss_cold), and the
output quiescent current at 1.6 V 2.35 uA (ff_cold) to 3.89 uA (ff_hot), 2.94 uA at tt. The
quiescent current falls as the output rises, and the margin through mid-range with it
(doc/notes/phase-margin-mid-range.md). The offsets above are with the trim DAC's midscale
currents and no mismatch.

### Mismatch budget

The kit's mismatch model moves only each device's threshold, by 8.2 mV um (5 V nfet) or
12 mV um (5 V pfet) over sqrt(W L mult), so a linear budget of d, the N-to-P offset difference,
takes one gate step per device. `make budget` runs benches/mismatch_budget.py through
benches/blocks/budget.toml: it puts a 0 V source in series with every working gate of the
amplifier, steps each by 1 mV in turn with the amplifier as a unity follower (free steering, the
trim DAC at its reset state) at 0.7 and 2.5 V, and weights each step by the device's sigma. It
prints sigma_d_mv, the sigmas at both levels and their correlation, and each device's share of d,
and writes the table to budget.md in its run folder. A device drawn as fingers counts each
finger as its own draw, as the extracted netlist does, and its share is the root sum of squares.

At 2.5 V at ss_cold five of the 171 operating points failed every stepping method, and the
first version of the bench stopped there. A point whose operating point fails is now stepped by
-1 mV in a run of its own, and the bench fails if that fails too. On the drawn blocks as
extracted, one corner at a time (`signoff sim benches/blocks/budget.toml mismatch_budget --corner
C`; ff_cold on the work tree of commit d5173f1, the other corners on that of commit 39fe404, and
ss_cold and ff_cold again with the retry, which commit b1186bc holds, ff_cold giving the same
figures):

| Corner | sigma_d (mV) | sigma at 0.7 / 2.5 V (mV) | correlation | d without mismatch (mV) |
|---|---|---|---|---|
| tt | 6.12 | 7.05 / 7.34 | 0.64 | +0.47 |
| ss_hot | 5.97 | 7.28 / 7.00 | 0.65 | +0.71 |
| ss_cold | 6.40 | 6.85 / 7.97 | 0.64 | +0.15 |
| ff_hot | 5.93 | 7.17 / 6.94 | 0.65 | +1.49 |
| ff_cold | 6.39 | 6.76 / 7.78 | 0.62 | +0.32 |

At ff_cold the schematics give the same budget as the drawn blocks, sigma_d 6.39 mV, with the
same shares to 0.02 mV. The largest shares there:

| Device | Role | sigma(Vth) (mV) | d per mV of threshold, 0.7 / 2.5 V | Share of d (mV) |
|---|---|---|---|---|
| MFPf | PMOS follower on fb, 4 x 1.5/3 | 2.83 | -1.00 / 0.00 | 2.80 |
| MFPa | PMOS follower on in_a, 2 x 1.5/3 | 4.00 | +0.50 / 0.00 | 1.99 |
| MSNf | sink of the fb NMOS follower, 8 x 0.5/4 | 2.05 | 0.00 / +0.72 | 1.49 |
| MFNf | NMOS follower on fb, 4 x 2/4 | 1.45 | 0.00 / -1.00 | 1.45 |
| MFPb, MFPc | PMOS followers on in_b, in_c | 5.66 | +0.25 / 0.00 | 1.41 each |
| MN1, MN2 | summing-stage sinks, 4/4 | 2.05 | -1.06 / -1.74 | 1.40 each |
| MNC1, MNC2 | summing-stage cascodes, 4/1 | 4.10 | -0.04 / -0.31 | 1.12 each |
| MSNa | sink of the in_a NMOS follower, 4 x 0.5/4 | 2.90 | 0.00 / -0.36 | 1.05 |
| MFNa | NMOS follower on in_a, 2 x 2/4 | 2.05 | 0.00 / +0.50 | 1.02 |
| MSPf | source of the fb PMOS follower, 8 x 2/8 | 1.06 | +0.96 / 0.00 | 1.01 |
| MPI, MPF | P pair units, 8/3, eight together | 2.45 | about -0.01 / -0.31 | 2.09 together |
| MNI, MNF | N pair units, 1.5/6, eight together | 2.73 | +-0.25 / +-0.01 | 1.84 together |

The followers and their bias devices make up 26 of the 41 mV^2. The summing stage's sinks and
cascodes sit in both paths, but the trim gain at 2.5 V is 1.6 times that at 0.7 V here, so
their offsets do not cancel in d; equal gains at the two ends would remove their 6.6 mV^2.

Sixty seeds of trim_mismatch at ff_cold (`signoff sim signoff/camstair.toml trim_mismatch
--corner ff_cold --samples 60`, with and without `--schematic`, same work tree) agree with the
budget. Before trim, the errors at 0.7 and 2.5 V correlate by 0.67 (drawn) and 0.68
(schematic), and d has a sigma of 7.17 and 6.13 mV. So the drawing does not decorrelate the two
paths. The correlation of 0.15 that twenty seeds of the drawing of commit 430f81e gave was a
small sample. The drawn blocks' d has a mean of +2.5 mV over the 60 seeds against +0.3 mV
without mismatch, and their error at 2.5 V a sigma of 9.5 mV against 7.8 in the budget, each
about two standard errors off, and not explained yet.

### Layout

`layout/interpolating_amp.tcl` draws the amplifier in Magic from the kit's device generators,
and `make layout` writes it to build/layout/interpolating_amp.mag. The picture in
doc/interpolating_amp-layout.png is written by `layout/png.py interpolating_amp`. Every device
keeps its schematic size, set once near the top of the script. Devices with mult above 1 and the
output devices are drawn as fingers with shared diffusions (MP1 and MP2 as 9 fingers of 2 um,
MST as 7, MOP as 12 fingers of 3.5 um and MON as 4), which LVS merges back into one device.

The devices stand in 23 rows of one well each: eight n rows at the bottom, ten rows in one
vdda nwell, and five rows of devices in wells of their own (guard rings tied to the body). Rows
mostly alternate in orientation, so that one channel takes the diffusions of the rows on either side
and the next takes their gates. Every terminal reaches its channel on a metal1 leg, each net
runs along its channel on a metal2 track, and metal3 spines join a net's tracks across channels.
The three MIM capacitors lie over the rows at the right, and no spine passes under them.

| Group | Rows | Arrangement, left to right (dummies at both ends) |
|---|---|---|
| N sinks | 0, 1 | one column per unit: f a b f f c a f |
| N and P followers | 2, 3 | one column per unit at the P wells' pitch, N under P: f a b f f c a f |
| N pairs | 4, 5 | unit pairs on their own tail: (a f)(f c) over (b f)(f a) |
| follower sources | 13 to 16 | two units to a device, in mirrored pairs of rows: (f a)(b f) over (f c)(a f) |
| P pairs | 19, 20 | one well per unit pair, each unit as two fingers around the tail: (a f f a)(f c c f) over (b f f b)(f a a f) |

Here a, b, c and f stand for in_a, in_b, in_c and fb. Every group has its centroid at its middle
for a and f, and for b and c together. The dummies have gate, drain and source on one net (vss in
the n rows, vdda elsewhere), so LVS drops them. Tap strips run along the middle of every channel
inside one well (doc/notes/amp-layout-latchup-taps.md).

The held inputs stay in the channel between the two follower rows. A metal1 column joins the
gates of each N follower and its P twin, and each input runs on its own metal3 line to its port
at the right edge, between vss lines and over a vss metal2 plane that covers both rows, with vss
metal1 fences between the columns (doc/notes/amp-layout-held-inputs.md). The other ports are
labelled on the net's metal3 spine, or on its track where it has none.

The block measures 79.1 by 151.3 um, 11971 um2 as sign-off counts it (interpolating_amp.area_um2),
against a target of 1800 um2. The row of ten P follower wells sets the width. The gates alone
take 1237 um2, and the devices with their contacts and spacing about 2500 um2. Guard rings
around the wells of their own, the 2 um between wells and the routing channels take the rest.

`signoff run signoff/interpolating_amp.toml` passes DRC (KLayout deck and Magic's full rules)
and LVS. Its row takes the three weights as the follower's gain from each input at 1 Hz
(benches/blocks/amp_weights.sp). On the extracted netlist the worst weight error is below 2e-6%
at every corner, as on the schematic, because without mismatch the unit devices are exactly
equal (doc/notes/amp-layout-weight-steps.md). A second row, hold_move, lets the follower settle
from an output 110 mV low onto inputs that float on 100 fF (benches/blocks/amp_hold_kick.sp),
and takes the weighted move of the inputs after 1 us, at most 0.5 mV. The extracted block reads
0.001 to 0.021 mV over the corners, against 0.0015 to 0.0085 mV on the schematic
(`signoff run signoff/interpolating_amp.toml` on commit 8b117d0, and 0.02 mV at worst in the CI
run of commit 7b0fad1). The channel
benches simulate the extracted block.

## trim_dac

A 30 nA reference from `ibias_trim` enters the drains of four 0.42/20 reference units, so each
binary unit mirrors 7.5 nA (eight units and 3.75 nA before commit 7f30c0d, which is what the first
table below was run on). Bit k is 2^k units, the half-step cell two units in series, and each cell
is steered to `outp` or `outn` by an NMOS pair whose complement comes from an inverter on vddd.

The units' gates, unit_gate, are driven from vdda by an NMOS follower (MF, 2/1) whose gate is the
pin, with a 0.42/1 diode (MB) as its load. The loop forces the reference units to carry the pin's
current, as a diode would, but the charge for about 360 um2 of gate comes from vdda, so the DAC
settles in microseconds rather than the 21 to 26 us that the pin's 30 nA alone needs
(doc/notes/trim-reference-start.md). A 5/5 MOS
capacitor on the pin (MC, about 75 fF once inverted) sets the loop's dominant pole. While the
`precharge` input is high (rst_n low, through a level shifter in channel_core), a 1.2/4 mirror of
the amplifier's `vbn` (MNB, about 0.3 uA) charges the pin through MPB1 and MPB2, and MPS holds the
mirror's gate at vdda otherwise. In the same state MKS (0.42/0.5) connects MK (1.68/2, the W/L
of 40 units, gate on unit_gate) to the pin, so the precharge flows through MK and the reference
units together and unit_gate sits near its final value rather than ten times the units' current
(doc/notes/first-strobe-power-up.md). The follower's load draws 0.14 to 0.36 uA from vdda (extracted,
scratch decks of the DAC alone), and the pin settles at the voltages in the table below. The DAC's own configuration judges the reference
with 50 fF of wiring on the pin and the outputs held 0.3 V under vdda, where the amplifier's
folding nodes sit: trim_dac_start ramps vdda in 100 ns with vddd 0.5 us later and releases rst_n
at 1.6 us, and trim_dac_loop reads the loop gain from an ac current into the pin.

| Figure (extracted, 50 fF on the pin) | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| current error at the second and third strobes (%) | 0.00002 | 0.0002 | 0.00001 | 0.0012 | 0.00003 |
| share of final current at the first strobe | 1.00000 | 1.00004 | 0.99999 | 1.00013 | 1.00000 |
| phase margin (deg) | 80.8 | 77.5 | 80.2 | 81.6 | 83.7 |
| crossover (kHz) | 262 | 201 | 321 | 219 | 355 |
| pin voltage (V) | 1.888 | 1.730 | 2.169 | 1.586 | 2.021 |
| full scale, 31 units (nA) | 231.3 | 231.4 | 230.3 | 230.6 | 231.1 |

These come from `signoff run signoff/trim_dac.toml` on commit 83dfe62, whose strobes come 4.8,
6.2 and 7.6 us after the release. Without the 50 fF the phase margin at tt was 74.9 deg on commit 32cd613, before the sink (not rerun). The
first strobe tests mid-scale, where the DAC's two sides differ by half a unit, so its current's
scale does not move that decision (doc/notes/trim-reference-start.md).

| Figure (outputs at 2.9 V) | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| unit (nA) | 3.756 | 3.760 | 3.741 | 3.769 | 3.753 |
| code step, differential (nA) | 7.51 | 7.52 | 7.48 | 7.54 | 7.51 |
| DNL of the code step (LSB) | 0.008 | 0.012 | 0.008 | 0.010 | 0.006 |
| monotonic over all 64 states | yes | yes | yes | yes | yes |
| total (nA) | 118.4 | 118.5 | 117.9 | 118.8 | 118.3 |

The amplifier's 0.143 to 0.191 mV/nA are per nA of half the differential change. With the
3.75 nA unit the trim_mismatch bench measured a code step of 0.53 mV at 1.6 V and a range of
16.7 mV in all (mean of 20 samples at ss_hot, doc/notes/trimmed-error.md), too little against a
4 mV sigma of offset, so the unit was doubled (doc/notes/trim-step.md).

### Layout

`layout/trim_dac.tcl` draws the block in Magic from the kit's device generators, and
`make layout` writes it to build/layout/trim_dac.mag. The picture in doc/trim_dac-layout.png is
written by `layout/png.py trim_dac`. All 43 long units stand in one column at a 0.74 um pitch
under a single poly sheet, which is unit_gate. Bit 0 takes the centre row, and every other group
takes pairs of rows at equal distances d above and below it, so each group's centroid is the
centre row. The two end rows and the pairs at d = 2 and 18 are dummies, with gate, drain and
source all on unit_gate, whose metal2 column runs beside the drain columns.

| Group | Units | Distances d from the centre row |
|---|---|---|
| bit 4 | 16 | 1, 4, 6, 10, 13, 17, 19, 20 |
| bit 3 | 8 | 3, 9, 12, 16 |
| bit 2 | 4 | 5, 15 |
| bit 1 | 2 | 7 |
| bit 0 | 1 | 0 |
| reference | 4 | 8, 14 |
| half cell | 2 | 11 (MH1 below the centre, MH0 above) |
| dummy | 6 | 2, 18, 21 |

The sources go to a substrate tap along the left edge. Each group's drains meet on a metal2
column at the right, and one drain row of each bit carries on to that bit's slice: the switch
pair (outp on its left contact, the cell node in the middle, outn on the right), a substrate tap
and the inverter. The six inverters' pfets share one nwell strip, tapped to vddd along its right
edge. The trim and half ports are labelled on the left gate contact of their switch pair, outp
and outn on their metal2 buses, ibias_trim on its drain column, and vss and vddd on their taps.
The follower, its load and the compensation device sit above the top slice, where the units' gate
strip on metal1 reaches the load and the pin reaches both lower gate contacts on metal3. The
precharge row runs above the array: its two nfets beside the array's substrate tap, which runs on
up to them, and its three pfets in an nwell of their own tapped to vdda, whose metal2 line joins
the follower's drain. MKS and MK stand to the right of that nwell, inside the block's outline:
the pin reaches MKS on metal2 from the mirror's output, precharge on metal3 from between MNS and
MPS, MK's gate drops to the units' gate strip on metal1, and its source joins the vss bus on
metal2. precharge and vbn are labelled on metal1 at their gate contacts.

The block measures 34.0 by 36.8 um, 1270 um2 as sign-off counts it (trim_dac.area_um2; 1139 um2
before the reference driver and precharge), against a target of 300 um2. The units' gates alone take 361 um2 (43 of 0.42 by 20 um), and the 20 um
length is what keeps the 7.5 nA unit in weak inversion, so the target cannot hold this circuit.
The drain columns and the switch slices add 11.7 um to the 21.5 um width of the unit column.
Extraction finds 130 fF of wiring capacitance in all.

`signoff run signoff/trim_dac.toml` on commit 83dfe62 passes DRC (KLayout deck and Magic's full
rules), LVS (71 devices and 14 ports match) and its three rows on the extracted netlist: monotonic over the 64 states, reference_start
and reference_margin, at every corner. Its bench holds outp and outn 0.3 V under the analog supply, where the
amplifier's folding nodes sit (3.0 V at tt), so the hold follows each corner's vdd.

| Figure (extracted, outputs at vdd - 0.3 V) | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| unit (nA) | 7.455 | 7.458 | 7.420 | 7.435 | 7.443 |
| code step, differential (nA) | 14.91 | 14.92 | 14.84 | 14.87 | 14.89 |
| DNL of the code step (LSB) | 0.006 | 0.008 | 0.006 | 0.006 | 0.004 |
| smallest step between states (nA) | 7.02 | 7.21 | 6.81 | 7.15 | 6.77 |
| monotonic over all 64 states | yes | yes | yes | yes | yes |
| total (nA) | 234.9 | 235.0 | 233.8 | 234.2 | 234.5 |

With mismatch the block is not monotonic at every seed. In 30 seeds at tt on the extracted
netlist, one reversed the step from state 31 to state 32 by 0.24 nA
(doc/notes/trim-monotonic-mismatch.md). The channel benches now simulate the extracted block,
through its [[cell]] entry in signoff/camstair.toml, and the schematic no longer carries wire
estimates.

## comparator

A swap network of transmission gates feeds a preamplifier (40/10 input pair, 4.5 uA tail mirrored
from `vbn` only while cal_en is high) into a StrongARM latch. A NOR latch on vdda holds the
decision between strobes, and a NAND with cal_en and an inverter on vddd deliver it at logic
level.

The comparator deck takes its controls through kit buffers and the level shifters (on supplies
of their own, so the off current is the comparator's alone). Its figures are from the same deck
at every corner at commit cc8509d (schematic).

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | Target |
|---|---|---|---|---|---|---|
| every decision right at 0.2 mV overdrive | yes | yes | yes | yes | yes | |
| delay, strobe to decision (ns) | 2.8 | 3.9 | 3.1 | 2.7 | 2.0 | within 35 |
| kickback at inp (mV) | 0.14 | 0.12 | 0.17 | 0.12 | 0.17 | about 0.2 |
| decision high level (V) | 1.80 | 1.71 | 1.71 | 1.89 | 1.89 | vddd |
| off current (nA) | 0.09 | 0.43 | 0.07 | 1.71 | 0.08 | under 10 |

The comparator deck drives its 3.3 V controls from ideal pulses through 1 kohm rather than from
the level shifters. Offset sigma from 30 mismatch samples at tt of `comparator_offset.sp`
(`signoff sim ... --samples 30`, schematic, the comparator as committed) was 1.18 mV, against
1.5 mV. That run was made while designing and is not part of `make blocks`.

The level shifter's two outputs cross within about 30 ps, and that is the only skew between
strobe and strobe_b that has been simulated. The latch's isolation switches rely on strobe_b
falling no later than strobe rises.

## Targets not reached yet

| Block | Target of the plan | Reached | Effect |
|---|---|---|---|
| interpolating_amp | slew at least 1.6 V/us | 1.00 V/us at ss_cold, 1.20 at ff_cold, 1.41 at tt (amp_slew, schematic, commit 418b94a; 1.11, 1.31 and 1.55 with 0.45 pF on commit 4002309) | none seen: settling met at every corner |
| interpolating_amp | crossover near 1 MHz | 1.51 to 1.86 MHz at 1.6 V over the twelve crossings of tt, ss and ff with supply and temperature | phase margin 52.6 deg at ff, -40 C, vdda 3.135 V |
| interpolating_amp | total gm within +-10% | +-10.1 to 13.9% | trim carries over less well to codes 32 and 224 |
| interpolating_amp | kickback at most 0.5 mV | 0.99 at ss_hot, 1.54 at ff_hot | own row kickback pending |
| interpolating_amp | N-to-P offset sigma at most 0.9 mV | about 7 mV, estimated from the kit's mismatch coefficients | trimmed_error at risk; pending |
| interpolating_amp | static 14.7 uA | 13.97 uA at tt, 18.96 at ss_hot | only tt is a row |
| interpolating_amp | output quiescent near 5 uA | 2.94 uA at tt, 2.35 at ff_cold, at 1.6 V | falls with the output level; the margin through mid-range with it |
| interpolating_amp | area 1800 um2 | 8551 um2 | the gates alone take 1237 um2 |
| interpolating_amp | weight error at most 2% | 1.7 to 5.1% in 5 mismatch samples at tt | not a row yet; the drawn row is judged without mismatch |
| trim_dac | area 300 um2 | 1270 um2 | the units' gates alone take 361 um2 |
| sampling_network | area 400 um2 | 816 um2 | the outer switches of the T-switch |
| trim_dac | monotonic at every mismatch seed | 29 of 30 seeds at tt (extracted) | a 0.24 nA reversal, 0.04 mV at the amplifier's input; pending |
