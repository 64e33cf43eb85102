# camstair: 8-bit AMOLED column-driver channel on SKY130

camstair is one channel of an AMOLED source driver, built to repeat hundreds of times on a die.
It drives one column line from an 8-bit code with 9.375 mV steps from 0.4 V to 2.79 V, and
trims its own amplifier offset at power-up. It draws 16.9 uA from the 3.3 V supply at tt (idle
bench, extracted core, CI run of commit 83dfe62) and nothing from the 1.8 V logic supply
between lines.

The channel uses ramp-signal driving with two-step interpolation. Two ramp buses shared by every
channel, Vr(n) and Vr(n+1) one 37.5 mV step apart, climb 64 steps in each 3.5 us line. The
channel tracks both buses on three 100 fF capacitors and holds them when the broadcast count
equals its code's six MSBs. The two LSBs choose which bus each capacitor holds, and the
amplifier weights its inputs 2:1:1, so the output lands on one of four quarter steps between
the two buses. At power-up a successive-approximation search over a 5-bit trim DAC, run twice
with the comparator inputs exchanged, cancels the amplifier's offset at the code-128 level.

## Block diagram

```
 di[7:0] load dco[5:0] qck rst_n                    vrn  vrp   (ramp buses)
        |                                            |    |
 +------v-----------+  hold sel_a sel_b    +--------v----v---------+
 | channel_ctrl     |--> level shifters -->| sampling_network      |
 | 1.8 V logic      |    1.8 V -> 3.3 V    | selector, T-switch    |
 | line match and   |                      | with dummies, 100 fF  |
 | offset search    |                      +---+-------+-------+---+
 +--+----------^----+                      in_a (2) in_b (1) in_c (1)
    | trim,    | decision                  +---v-------v-------v---+
    | half     |                           | interpolating_amp     |--> out --> column
 +--v-------+  +-+------------+ cal_en,    | followers, 2:1:1      |    7 kohm, 30 pF
 | trim_dac |  | comparator   |<-strobe,   | steered pairs,        |
 +--+-------+  | (calibration)|  swap      | folded cascode,       |
    |          +--^-------^---+            | class-AB output       |
    |             out     vrn              +---^-------------------+
    +---------------- trim currents -----------+
```

| Block | Function | Area |
|---|---|---|
| sampling_network | three paths of a 2:1 selector, a T-switch with dummies and a 100 fF MIM capacitor | 816 um2 (drawn) |
| interpolating_amp | source followers on each held input and on the feedback, three 2:1:1 complementary pairs with steered tails, folded-cascode summing stage, class-AB output | 11931 um2 (drawn) |
| trim_dac | 5-bit binary current DAC and a half-step cell, 7.5 nA units, each cell steered to one side of the summing stage; the units' gates driven from vdda by a follower on the reference, which is precharged while rst_n is low | 1270 um2 (drawn) |
| comparator | preamplifier and latch, powered only during calibration | schematic, not drawn |
| level_shifter (6) | 1.8 V to 3.3 V, both senses, no static current | schematic, not drawn |
| channel_ctrl | line latches and match, the offset search | 3127 um2 of sky130hd cells (6314 um2 core) |

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdda, vss | supply | 3.3 V +-5%, 0 | analog supply and ground |
| vddd | supply | 1.8 V +-5% | logic supply |
| ibias | input | 1 uA at 27 C, PTAT, into the pin | amplifier and comparator bias |
| ibias_trim | input | 30 nA, temperature-independent, into the pin, which sits at 1.59 to 2.17 V (extracted, trim_dac_start in the CI run of commit 83dfe62) | trim DAC reference |
| vrn, vrp | input | 0.4 to 2.8 V | ramp buses Vr(n) and Vr(n+1) |
| qck | input | 1.8 V, 35 ns period | clock |
| dco[5:0] | input | 1.8 V | broadcast count, moves on qck falling edges |
| di[7:0], load | input | 1.8 V | code, latched when load is seen on a qck rising edge |
| rst_n | input | 1.8 V | released 1 us after both supplies are good, which starts calibration; the trim reference is precharged while it is low |
| out | output | 0.4 to 2.79 V | column output |
| cal_done | output | 1.8 V | high once the trim state is final |

## Operating conditions

| Condition | Range |
|---|---|
| vdda | 3.135 to 3.465 V |
| vddd | 1.71 to 1.89 V |
| temperature | -40 to 100 C |
| process | SKY130 tt, ss and ff, with high and low resistance and capacitance |
| column load | 7 kohm and 30 pF, as three pi sections |
| ramp buses | 37.5 mV steps at qck rising edge + 8 ns or later, settled within 27 ns. The line-end figures hold on the specification's ladder of 318 fF a channel. Each channel loads vrn with 997 fF while tracking (LSBs 00, tt), and with that load on every section a flat field fails the 6 mV limit at the outermost channel. |
| supply ramp | up to 5 us, rst_n released 1 us after both supplies are within 5% |
| ibias_trim source | 30 nA held up to 2.2 V on the pin, placed at the channel with at most 50 fF of wiring on the pin |

## Operation

A line starts when load is seen on a qck rising edge. channel_ctrl latches di, sets the
selector from di[1:0] and lets the capacitors track. For six periods (T1) the ramp generator
resets the buses to Vr(0) and Vr(1). From the seventh rising edge on, the channel holds on the
edge after the count equals di[7:2], when every bus has settled for 27 ns and none has moved
yet. The last possible hold is 2.45 us into the line, and the output is valid 1 us later.

While rst_n is low, a mirror of the amplifier's bias charges the ibias_trim pin, through which the
trim DAC's reference settles, so the reference is near its final value when rst_n rises; a
switched sink beside the reference units takes that current, so the units stay near their own.
The die then holds the buses at the code-128 level. channel_ctrl enables the comparator, forces
the amplifier's tail into its N input pairs, which serve the bottom of the range, and waits
3.5 us, in which the amplifier's bias finishes its start after the supply ramp. It then runs
five successive-approximation steps, each tracking for 315 ns, holding, waiting 1.0 us and
strobing the comparator once, so each decision sees the pedestal and droop of a line at its
judging instant. A second pass runs with the comparator inputs exchanged and the tail forced
into the P pairs, which serve the top, after 1.4 us in which that path, idle through the first
pass, settles. The mean of the two codes is held, the half-step cell carrying its half, so the
trim lands near midway between the two input paths' offsets. A pass that ends at either end of
the range is repeated once on the same path. cal_done then rises, 24.68 us after the supplies
start to ramp with rst_n released at 5.75 us, or 38.7 us if both passes are repeated, and loads
are taken from then on.

## Results

Every figure below comes from the CI run of commit 83dfe62 (`.ci/run` on a clean clone, which
runs `signoff run` on every configuration in signoff/). The source column says what was
simulated. The extracted core is the three drawn blocks with their wiring capacitance, with the
level shifters, the comparator and the kit's logic cells as schematics. The model is
channel_model.sv, each of whose parameters the same run measures on the extracted blocks at the
same corner and seed (doc/model.md).

| Row | Limit | Figure | Worst at | Source |
|---|---|---|---|---|
| Line-end error, H-stripe and H-bar, tt | at most 6 mV | 2.19 mV | tt | extracted core |
| Line-end error, H-stripe and H-bar, every corner | at most 6 mV | 2.81 mV | ff_hot | extracted core |
| Static vdda current, both bias currents included, tt | at most 18 uA | 16.92 uA | tt | extracted core |
| Settling, 1.0 us after the last hold against final, code 0 to 255 and back | at most 4.7 mV | 0.97 mV | ss_cold | extracted core |
| Quarter steps, levels 01, 10 and 11 against ideal | at most 1.4 mV | 0.28 mV | ff_hot | extracted core |
| Calibration, cal_done after the start of the supply ramp, rst_n released at 5.75 us | at most 40 us | 24.68 us | every corner | extracted core with logic |
| Phase margin with the column load, worst of 0.4 V, 2.8 V and every 25 mV from 1.2 to 2.0 V | at least 50 deg | 54.2 deg | ff_cold | extracted core |
| The same at ff, hot and cold, with vdda at 3.135 V (own row) | at least 50 deg | 52.6 deg | ff, -40 C, 1.45 V | extracted core |
| Error after trim, codes 32, 128, 224, 20 seeds at four corners | at most 6 mV | 7.27 mV (missed) | ff_cold, seed 4 | search on the model, error on the extracted blocks |
| Error before trim, the same (printed) | | 20.47 mV | ss_hot, seed 4 | extracted blocks |
| INL over all codes | at most 0.5 LSB | 0.177 LSB | ff_hot | model on extracted blocks |
| DNL over all codes | at most 0.3 LSB | 0.0153 LSB | ss_cold | model on extracted blocks |
| Model against transistors, line-end level at codes 32, 128, 224 | at most 1.5 mV | 0.77 mV | ff_cold | model and extracted core |
| Trim found at -40 C, error at 100 C (own row) | at most 6 mV | 1.40 mV | tt | search on the model at -40 C, error on the extracted blocks at 100 C |
| Error after trim less half the N-to-P offset difference (own row) | at most 0.5 mV | 1.44 mV (missed) | ff_cold, seed 17 | search on the model, error on the extracted blocks |
| Kickback, code 128 after a climbing ramp against still buses (own row) | at most 0.5 mV | 2.27 mV (missed) | ff_hot | extracted core |
| Level span, a line in every eighth after a distant code (own row) | at most 2 mV | 3.51 mV (missed) | ff_hot | extracted core |
| Comparator decision level into the logic (own row) | at most 103% of vddd | 100.1% | ss_cold | extracted core |
| vmid at the release of rst_n and at cal_done, against final (own row) | at most 5 mV | 3.55 mV | ss_hot | extracted core with logic |
| cal_done before rst_n is released, share of vddd (own row) | at most 10% | 0.58% | ss_cold | extracted core with logic |
| Trim DAC gates against final at every strobe after the first, from power-up (own row) | at most 0.4 mV | 0.09 mV | ss_hot | extracted core with logic |
| Trim held from power-up against a second calibration after a reset (own row) | at most 0 half steps | 0 half steps | every corner | extracted core with logic |
| Output at each pass's first strobe against its settled value, from power-up and after a reset (own row) | at most 0.5 mV | 0.16 mV | tt | extracted core with logic |
| channel_ctrl testbench failures, and unknown outputs after reset | 0 | 0 and 0 | | RTL on the model |
| channel_ctrl routed on sky130hd: violations, setup and hold slack with 5% derate | 0, at least 0 ns | 0, 15.90 ns, 0.23 ns | slow, fast | routed netlist |

Four rows are not met. The error after trim is what the split-path search leaves at codes 32 and
224, about half of the N-to-P offset difference d of each seed: 1 or 2 of 20 seeds over 6 mV at
each corner in this run, and 4 or 5 on the draw of runs before commit 418b94a, where half of d
reached 8.4 mV.
A panel design with this channel today must expect up to 9.5 mV of error at codes near 32 and
224, the worst of both draws. The search lands up to 1.4 mV off midway, because the two input paths' trim gains differ by
up to a third when cold. Kickback and level span are the held level's movement after a hold,
about 2 to 3.5 mV on the extracted core against 0.5 and 2 mV. The line-end error of the patterns
bench, which includes both, stays within 2.9 mV at every corner without mismatch. The search
from power-up and a second calibration after a reset hold the same trim at every corner, each
pass's first strobe sees the output within 0.16 mV of its settled value, and the trim DAC is
settled at every strobe after the first.

## Typical curves

The curves below come from the CI run of commit 83dfe62. The whole-channel benches
simulate the extracted core, which is the three drawn blocks (sampling_network,
interpolating_amp and trim_dac) with their wiring capacitance, and the level shifters, the
comparator and the kit's logic cells as schematics, with channel_ctrl's RTL driving them as
digital nodes. The linearity and mismatch curves come from the channel model, a real-number model
in Icarus whose parameters are measured on the same blocks at the same corner.

### Transfer curve, INL and DNL

![Line-end output, INL and DNL against code](plots/linearity.png)

The linearity bench runs one line per code on the model and reads the output 1 us after the last
hold. INL is taken against the straight line through codes 0 and 255, so the zero and gain
errors are left out of it. The worst INL is 0.177 LSB at code 127 (ff_hot)
and the worst DNL is 0.0153 LSB (ss_cold). Because the model carries no noise and no
mismatch, these curves show the systematic shape of the interpolation and the amplifier gain.
The model's offset is straight between 0.7, 1.6 and 2.5 V and its pedestal between five levels,
so the INL curve has corners at those levels, and the peak at code 128 is one of them.

### H-stripe lines

![Output over four H-stripe lines at tt](plots/hstripe.png)

The patterns bench drives codes 0, 255, 0 and 255 on the extracted core at tt, each line after
the first lengthened so that the output can be seen to settle. The grey trace is the Vr(n) bus,
which the output follows until its capacitors are held, and the crosses mark where each line is
judged against its ideal level (dashed). The largest line-end error at tt is 2.19 mV,
and the output moves 0.97 mV between the judging instant and the end of a long line at
the worst corner (ss_cold).

### H-bar line ends

![H-bar line ends, codes 126 to 129, every corner](plots/hbar.png)

The same bench then runs codes 126 to 129, which cross the middle of the range in single LSB
steps. Each panel shows the output less its ideal level from 1.2 us before the last hold to the
end of the line, at every corner, with the panel height set to the 6 mV limit. The worst
line-end error over all lines and corners is 2.81 mV at ff_hot.

### Calibration from power-up

![Supply, output, cal_done and trim state after power-up at tt](plots/calibration.png)

The bench starts every node at 0 V. vdda and vddd ramp over the first 5 us, with ibias_trim
rising with vdda, and rst_n is released at 5.75 us, 1 us after both supplies are within 5%.
Until then the precharge lifts the ibias_trim pin to 1.89 V, and the sink beside the reference
units holds the trim DAC's gates 2 mV above their final 0.839 V (26 mV under at ss_cold, 34 mV
over at ff_hot), within 5 mV of it by 1.13 us after the release at every corner. The
amplifier's output sits below the bus until its PMOS bias has come down after the ramp, which
takes about 3 us at the cold corners, so the search waits 3.5 us before its first step: tracking
the bus, the output comes within 0.2 mV of its value at the first hold 2.15 us after the release
at tt and 1.66 to 3.43 us over the corners, the latest at ss_cold, against that hold at 3.82 us. A successive-approximation search then sets the five trim bits one at a time on
the N path, waits 1.4 us and runs again on the P path with the comparator inputs exchanged, and
holds the mean of the two codes, with the half bit carrying its half step. The lower panel shows
the trim state as 2 x code + half, read from the trim registers of the extracted core at tt.
The first strobes of the two passes come at 10.57 and 18.97 us, cal_done rises at 24.68 us with
the trim at 31 half steps, and the first line starts at 25.2 us. At each pass's first strobe the
output is within 0.16 mV of where the pass's later strobes put it, at every corner and in the
second calibration after a reset (row first_strobe, doc/notes/first-strobe-power-up.md), and
the trim DAC's gates are within 0.09 mV of their final value at every strobe after the first.

cal_done stays below 0.6% of vddd until the search ends, at every corner. Its kit buffer cannot
hold the pin low while vddd is below the NMOS threshold, so a 50 fF MIM capacitor on the pin does
(doc/notes/cal-done-power-up.md).

### Error after trim over 20 seeds

![Trimmed and untrimmed error for 20 seeds at four corners](plots/trim.png)

The trim_mismatch bench draws 20 mismatch seeds at ss_hot, ss_cold, ff_hot and ff_cold. For each
seed it measures each forced path's offset and trim steps on the extracted blocks, runs
channel_ctrl's search on the model, and then sets the held trim on the extracted blocks and reads
the error at codes 32, 128 and 224. Each point is the worst of the three codes, before trim (open
squares) and after (filled). 6 of the 80 seeds end above 6 mV, the worst at 7.27 mV (ff_cold,
seed 4). Before trim the worst is 20.47 mV (ss_hot, seed 4).

### Loop gain and phase

![Loop gain and phase at three input levels](plots/loop.png)

The loop bench breaks the amplifier loop at fb on the extracted core with the column load
(7 kohm, 30 pF) and the comparator off. Solid lines are tt and dashed lines are the corner with
the least phase margin, each at 0.4, 1.6 and 2.8 V. The bench also reads the margin every 25 mV
from 1.2 to 2.0 V, where it is least: 58.5 degrees at tt (1.65 V) and 54.2 degrees at ff_cold
(1.625 V), with the loop crossing 0 dB at 1.75 MHz at 1.6 V and tt. With vdda at 3.135 V, ff
gives 52.6 degrees at -40 C (1.45 V) and 53.9 degrees at 100 C.

### Output noise

The output noise is an estimate from .noise on the block deck benches/blocks/amp_noise.sp, not a
figure of the clocked channel. The deck runs the schematic amplifier as a unity follower with
each input on 100 fF through 10 kohm and the column load on its output, and integrates the
output noise from 1 Hz to 10 MHz at 0.4, 1.6 and 2.8 V. We add the kT/C of one 100 fF hold
capacitor in root-sum-square for the noise that the hold samples, which overstates it, because
the three capacitors reach the output through the 2:1:1 weights. The resistors in front of the
capacitors are noiseless in the deck, to avoid counting that noise twice.

| Corner | Amplifier (uV rms) | At level (V) | kT/C (uV rms) | Total (uV rms) |
|---|---|---|---|---|
| tt | 445 | 0.4 | 204 | 489 |
| ss_hot | 516 | 0.4 | 227 | 564 |
| ss_cold | 395 | 2.8 | 179 | 434 |
| ff_hot | 487 | 0.4 | 227 | 537 |
| ff_cold | 368 | 1.6 | 179 | 410 |

These come from `signoff sim benches/blocks/blocks.toml amp_noise` at each corner on commit
418b94a. The worst total, 564 uV rms, is 0.06 LSB. On commit 1959ae8, with 0.45 pF compensation
capacitors, the figures were within 2 uV of these, and at 1.6 V and tt the output noise density
stayed between 110 and 170 nV/rtHz from 10 kHz to about 5 MHz, so starting the integral at
100 Hz instead of 1 Hz lowered the tt figure by less than 1 uV (both read on a copy of the deck
on that commit).

### Layout

The drawn blocks are shown in doc/sampling_network-layout.png, doc/interpolating_amp-layout.png
and doc/trim_dac-layout.png, which layout/png.py draws from each block's GDS.

### Making the curves

`make plots` installs matplotlib and runs `python3 doc/plots.py build/signoff/camstair doc/plots`
on the folder that `signoff run signoff/camstair.toml` leaves. The script stops with the name of
the first missing file, and `--only NAME` makes one figure at a time. Every PNG names
doc/plots.py and its run folder in a Comment text chunk.

| File | Bench | Corners | Source |
|---|---|---|---|
| linearity.png | linearity | every corner run | model on extracted block figures |
| hstripe.png | patterns | tt | extracted core |
| hbar.png | patterns | every corner run | extracted core |
| calibration.png | patterns | tt | extracted core |
| trim.png | trim_mismatch | ss_hot, ss_cold, ff_hot, ff_cold, 20 seeds each | search on the model, error on the extracted blocks |
| loop.png | loop | tt and the worst phase margin | extracted core |
