# camstair

camstair is one channel of an AMOLED source driver on SKY130: an 8-bit column driver that trims
its own amplifier offset at power-up and holds every output within 6 mV of its code at 16.9 uA
from the 3.3 V supply (about 56 uW at tt). It repeats hundreds of times on a source-driver die,
so it is built for small current and area.

The channel uses ramp-signal column driving with two-step interpolation. Two shared ramp buses,
Vr(n) and Vr(n+1) one 37.5 mV step apart, climb 64 steps from 0.4 V to 2.8 V in each 3.5 us
line. The channel tracks both buses on three 100 fF MIM capacitors and holds them when the
broadcast count equals the six MSBs of its code. The two LSBs choose which bus feeds each
capacitor, and the amplifier weights its three inputs 2:1:1, so the output lands on one of four
quarter steps (9.375 mV) between the buses. At power-up a successive-approximation search over
a 5-bit trim DAC, run twice with the comparator inputs exchanged, cancels the amplifier offset
at the code-128 level. The first pass forces the amplifier's tail into its N input pairs and the
second into its P pairs, so the mean of the two codes lands midway between the offsets of the
two input paths, which serve the bottom and the top of the range.

```
 di[7:0] load dco[5:0] qck rst_n                    vrn  vrp   (ramp buses)
        |                                            |    |
 +------v-----------+  hold sel_a sel_b    +--------v----v---------+
 | channel_ctrl     |--> level shifters -->| sampling_network      |
 | 1.8 V logic      |    1.8 V -> 3.3 V    | selector, CMOS switch |
 | line match and   |                      | with dummies, 100 fF  |
 | offset search    |                      +---+-------+-------+---+
 +--+----------^----+                      in_a (2) in_b (1) in_c (1)
    | trim,    | decision (vddd level)     +---v-------v-------v---+
    | half     |                           | interpolating_amp     |--> out --> column
 +--v-------+  +-+------------+ cal_en,    | followers, 2:1:1      |    7 kohm, 30 pF
 | trim_dac |  | comparator   |<-strobe,   | constant-gm pairs,    |
 +--+-------+  | (calibration)|  swap      | folded cascode,       |
    |          +--^-------^---+            | class-AB output       |
    |             out     vrn              +---^--------------^----+
    +---------------- trim currents -----------+              |
                   force_n, force_p (through level shifters) -+
```

## Ports

| Port | Direction | Level | Function |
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
| out | output | 0.4 to 2.8 V | column output |
| cal_done | output | 1.8 V | high once the trim code is final, 18.9 us after rst_n, or 32.9 us if both passes of the search are repeated |

ibias_trim is separate from ibias because the offset being trimmed is a threshold mismatch,
constant over temperature, and the amplifier's gm is held constant by its PTAT bias. A
temperature-independent trim current then corrects the same offset after the die warms up from a
cold power-up calibration. The pin is the node through which the trim reference settles, so the
die's 30 nA source must sit at the channel, with at most 50 fF of wiring on the pin, and hold its
current up to 2.2 V (doc/notes/trim-reference-start.md).

## Results

Every figure below comes from the CI run of commit 83dfe62 (`.ci/run` on a clean clone, which runs
`signoff run` on each configuration in signoff/). Source names what was simulated. The extracted
core is the three drawn blocks (sampling_network, interpolating_amp and trim_dac) as extracted
with their wiring capacitance, with the level shifters, the comparator and the kit's logic cells
as schematics. The model is model/channel_model.sv, whose every parameter the same run measures
on the extracted blocks at the same corner and seed (doc/model.md). The worst corner is named.

| Row | Limit | Figure | Worst at | Source | Verdict |
|---|---|---|---|---|---|
| function_typical: H-stripe and H-bar line-end error, tt | at most 6 mV | 2.19 mV | tt | extracted core | met |
| function: the same at every corner | at most 6 mV | 2.81 mV | ff_hot | extracted core | met |
| static_current: vdda with both bias currents, tt | at most 18 uA | 16.92 uA | tt | extracted core | met |
| static_current_stretch | at most 9 uA | 16.92 uA | tt | extracted core | missed (stretch) |
| settling: 1.0 us after the last hold against final, 0 to 255 and back | at most 4.7 mV | 0.97 mV | ss_cold | extracted core | met |
| quarter_steps: levels 01, 10, 11 against ideal quarter steps | at most 1.4 mV | 0.28 mV | ff_hot | extracted core | met |
| calibration_time: cal_done after the start of the supply ramp, rst_n released at 5.75 us | at most 40 us | 24.68 us | every corner | extracted core with logic | met |
| phase_margin: with the column load, worst of 0.4 V, 2.8 V and every 25 mV from 1.2 to 2.0 V | at least 50 deg | 54.2 deg | ff_cold | extracted core | met |
| phase_margin_low_supply (own row): the same at ff, hot and cold, vdda 3.135 V | at least 50 deg | 52.6 deg | ff, -40 C, at 1.45 V | extracted core | met |
| trimmed_error: codes 32, 128, 224 after trim, 20 seeds at four corners | at most 6 mV | 7.27 mV | ff_cold, seed 4 | search on the model, error on the extracted blocks | missed, pending |
| pretrim_error (stretch, printed) | | 20.47 mV | ss_hot, seed 4 | extracted blocks | printed |
| inl: every code, against the line through codes 0 and 255 | at most 0.5 LSB | 0.177 LSB | ff_hot | model on extracted blocks | met |
| dnl: every code | at most 0.3 LSB | 0.0153 LSB | ss_cold | model on extracted blocks | met |
| dnl_stretch | at most 0.15 LSB | 0.0153 LSB | ss_cold | model on extracted blocks | met (stretch) |
| model_agreement: line-end level at codes 32, 128, 224, trim state 32 | at most 1.5 mV | 0.77 mV | ff_cold | model against extracted core | met |
| ctrl_bench: channel_ctrl's self-checking testbench on the model | 0 failures | 0 | | RTL and model | met |
| ctrl_reset: outputs unknown after reset, Icarus | 0 | 0 | | RTL | met |
| flow_routing: channel_ctrl routed by the stock flow, sky130hd | 0 violations | 0 | | routed netlist | met |
| flow_setup: worst setup slack, slow and fast corners, 5% derate | at least 0 ns | 15.90 ns | slow | routed netlist | met |
| flow_hold: worst hold slack, the same | at least 0 ns | 0.23 ns | fast | routed netlist | met |
| kickback (own row): code 128 after a climbing ramp against still buses | at most 0.5 mV | 2.27 mV | ff_hot | extracted core | missed, pending |
| level_span (own row): one line in every eighth after a distant code, against code 128 | at most 2 mV | 3.51 mV | ff_hot | extracted core | missed, pending |
| trim_temperature (own row): trim found at -40 C, error at 100 C, codes 32, 128, 224 | at most 6 mV | 1.40 mV | tt | search on the model at -40 C, error on the extracted blocks at 100 C | met |
| trim_midway (own row): trimmed error less half the N-to-P difference d | at most 0.5 mV | 1.44 mV | ff_cold, seed 17 | search on the model, error on the extracted blocks | missed, pending |
| decision_level (own row): decision held for 2 ns, share of vddd | at most 103% | 100.1% | ss_cold | extracted core | met |
| vmid_settle (own row): vmid against its final value at the release of rst_n and at cal_done | at most 5 mV | 3.55 mV | ss_hot | extracted core with logic | met |
| cal_done_power_up (own row): cal_done before rst_n is released, share of vddd | at most 10% | 0.58% | ss_cold | extracted core with logic | met |
| trim_reference_settle (own row): trim DAC gates against final at every strobe after the first, from power-up | at most 0.4 mV | 0.09 mV | ss_hot | extracted core with logic | met |
| trim_recalibration (own row): trim held from power-up against a second calibration after a reset | at most 0 half steps | 0 half steps | every corner | extracted core with logic | met |
| first_strobe (own row): output at each pass's first strobe against its settled value, from power-up and after a reset | at most 0.5 mV | 0.16 mV | tt | extracted core with logic | met |

The line-end figures hold on the specification's ladder of 318 fF a channel. Each channel loads
vrn with 997 fF while tracking (LSBs 00, tt), and with that load on every section a flat field
fails the 6 mV limit at the outermost channel.

The search runs each pass on one input path (doc/notes/split-path-calibration.md), and lands near
midway between them at every corner. What is left at codes 32 and 224 is then about half of d,
the N-to-P offset difference of each seed. trimmed_error misses at every corner it names: 1 of 20
seeds over 6 mV at ss_hot (6.14 mV), 2 at ss_cold (6.41 mV), 1 at ff_hot (6.11 mV) and 2 at
ff_cold (7.27 mV). The redrawn amplifier extracts its devices in another order, so each seed
draws other mismatch than in the runs before commit 418b94a: the worst error before trim, which
no capacitor moves, is 20.47 mV against 25.90 mV. On the earlier draw 4 or 5 seeds a corner missed (up to
9.45 mV, CI run of commit 32cd613), and in the CI runs of commits 673146a and 8a69c52 half of d
was itself over 6 mV on 3 or 4 seeds a corner (up to 8.41 mV), so no trim code meets the row
there and d must shrink (sigma 7.8 to 8.1 mV in those runs). trim_midway misses by up to
0.94 mV. The held mean of two whole pass codes can land up to
one state (0.61 to 0.76 mV) from midway, so a few seeds in each corner miss 0.5 mV on rounding
alone, and the two paths' trim gains differ (path_gain_ratio 0.97 at ss_hot to 1.23 at ff_cold
without mismatch, 0.91 to 1.36 with it), which adds most when cold.
kickback and level_span are met or nearly so on schematics (0.75 mV at ss_hot and 0.81 to
1.44 mV). The drawn sampling network's held nodes follow the climbing buses by about 1 mV, and
the drawn amplifier's follower sources add about 1.3 mV more (signoff/pending says what each
needs).

patterns runs from every node at 0 V and releases rst_n at 5.75 us, 1 us after the supplies are
within 5%. Its calibration from power-up holds trim state 31 (twice the code plus the half cell)
at tt, ss_cold and ff_cold and 32 at ss_hot and ff_hot, and a second calibration after a later
reset holds the same at every corner. At the first strobe of each pass the output is within
0.16 mV of where that pass's later strobes put it, and the trim DAC's gates are within 0.09 mV
of their final value at every strobe after the first, at every corner. The model, run by
linearity on the same corner's block figures, holds 32 at four corners and 34 at ff_hot: the
same state as the transistors at ss_hot, one state away at tt, ss_cold and ff_cold, and two at
ff_hot. It agrees with the transistors to 0.49 to 0.77 mV at 1.6 V against a state near 0.7 mV,
so agreement to the state needs a closer model (signoff/pending, held_trim_agreement). vmid is 0.85 to
3.55 mV from its final value at the release of rst_n and at cal_done, and moves by up to 7.0 mV
during the search, which runs on a forced path and does not use it.

The model's INL is a bow with its peak at code 127 (0.13 to 0.18 LSB), where the offset's change
with level and the pedestal's bow meet. The model's offset is straight between 0.7, 1.6 and
2.5 V, so the peak sits on one of its corners (doc/model.md). Its DNL is small because the pairs
are built from equal units, and no mismatch is drawn for linearity. At the worst of the three
codes the model's line-end level is 0.49 to 0.77 mV from the transistors' across the corners
(doc/notes/model-agreement.md). The flow runs channel_ctrl at the kit's ss 1.60 V, 100 C and
ff 1.95 V, -40 C Liberty, the nearest to vddd's range that the kit has (doc/notes/flow.md).

The drawn blocks have configurations of their own, run in the same CI run:

| Block | Area (sign-off) | DRC, LVS | Own rows (extracted) | Verdict |
|---|---|---|---|---|
| trim_dac | 1270.1 um2 | clean, match | monotonic over the 64 states; reference_start, the full-scale current at the search's second and third strobes from power-up with 50 fF on the pin, 0.27% at ff_hot (at most 0.5%); reference_margin, the reference loop's phase margin, 77.6 deg at ss_hot (at least 55) | SIGNOFF PASS |
| sampling_network | 815.93 um2 | clean, match | pedestal_span over five levels 1.76 mV at ff_cold (at most 0.8, missed); held_climb 1.19 mV at ff_cold (at most 0.3, missed) | SIGNOFF OPEN |
| interpolating_amp | 11592 um2 | clean, match | weight_error below 2e-6% without mismatch (at most 2%); hold_move 0.02 mV at worst (at most 0.5) | SIGNOFF PASS |

channel_ctrl takes 3214 um2 of sky130hd cells (taps included) in a 6459 um2 core. With the three
drawn blocks that comes to about 20,100 um2 a channel, before the comparator and the level
shifters are drawn.

Five planted faults are each caught, every one a patch that the faults check applies to a copy:

| Fault | Where | Caught by |
|---|---|---|
| the weight-2 selector driven by the LSB | spice/channel.spice | function_typical, the H-bar lines at tt on the extracted core (12.06 mV) |
| the tails of the weight-1 N pairs at 1.5 units, in the schematic and the drawing alike | xschem/interpolating_amp.sch and layout/interpolating_amp.tcl | dnl of the model, every corner (0.38 to 0.50 LSB) |
| an in_a unit of the N pairs gated by in_b's follower | layout/interpolating_amp.tcl | LVS of interpolating_amp |
| a pair of the trim DAC's unit table typed b2 for b3 | layout/trim_dac.tcl | LVS of trim_dac |
| the held trim state without its added half step | rtl/channel_ctrl.sv | ctrl_bench (438 failures) |

Each block's shortest deck also ran once outside CI at eight crossed corners (`make crossed` on
commit 418b94a, doc/notes/crossed-corners.md), and the channel's loop bench on the extracted
core at the twelve crossings of tt, ss and ff with vdda at 3.135 and 3.465 V and -40 and 100 C
(least phase margin 52.6 deg, at ff, -40 C and 3.135 V). Nothing stopped working. The amplifier
misses its slew when cold, its loop gain with vdda low and hot, its gm spread and the kick case,
and each stands in signoff/pending.

The datasheet (doc/datasheet.md) has the pins, operating conditions and the main curves.

### Run time

The CI run of commit 83dfe62 (a clean clone, HOME an empty folder) took 41 min 37 s on 8 cores and
256 CPU-minutes (15,217 s user and 145 s system time of `time bash .ci/run`), with up to eight
simulations at once. The CI run of commit b6a95bc, which changed documents only and gave the same
figure in every row, took 39 min 15 s and 237 CPU-minutes (14,100 s user and 134 s system). The
wall times of each run of commit 83dfe62 (one ngspice thread each, so CPU time is close to wall
time), read from the run folders' file times:

| Bench | tt | ss_hot | ss_cold | ff_hot | ff_cold | CPU-minutes |
|---|---|---|---|---|---|---|
| patterns | 712 s | 703 s | 711 s | 704 s | 724 s | 59.2 |
| idle | 323 s | | | | | 5.4 |
| loop | 240 s | 214 s | 252 s | 182 s, and 273 s at 3.135 V | 232 s, and 370 s at 3.135 V | 29.4 |
| levels | 247 s | 232 s | 255 s | 228 s | 243 s | 20.1 |
| span | 271 s | 232 s | 231 s | 212 s | 214 s | 19.3 |
| agreement | 264 s | 270 s | 287 s | 262 s | 293 s | 22.9 |
| linearity | 95 s | 91 s | 99 s | 118 s | 124 s | 8.8 |
| trim_temperature | 80 s | 81 s | | 50 s | | 3.5 |
| trim_mismatch, 20 samples a corner | | 80 samples, 48.2 s each on average | | | | 64.3 |
| ctrl | 7 s | | | | | 0.1 |
| flow (up to 3 threads) | 318 s | | | | | about 6 |

The planted faults reran patterns at tt, linearity at every corner and ctrl, in 570 s of wall
time. This host is slower than the one of the CI run of commit 83c1d42 (106 CPU-minutes):
levels and span, whose decks did not change, took 2.0 to 2.8 times as long, and levels at tt
took 150 s with nothing else running (`signoff sim signoff/camstair.toml levels --corner tt` in
that run's clone, extracted core, outside CI) against 247 s in the run, so eight simulations at once
slow each by about 1.6 times here. patterns and idle simulate 5.0 and 2.1 us more than before,
about 7% of each. Over the about 200 CPU-minutes that a 2-core CI machine allows, the run stands
in signoff/pending (ci_run_time); with two simulations at once on this host it would come to
about 160 CPU-minutes, an estimate from the 1.6 above that was not run.

Block figures from the block decks in benches/blocks (schematic, run while designing each block)
are in doc/blocks.md, with the design targets that the blocks do not reach yet.

## Using it

The project needs the machine's EDA tools on the PATH: ngspice (with XSPICE and its Icarus
co-simulation), xschem, Icarus Verilog and `signoff`, the project's sign-off command, with the
SKY130 kit under `$PDK_ROOT`. `signoff` ends each run with its verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make typical` | builds the netlists, RTL and stimulus, then runs the whole channel at the typical corner (power-up calibration, H-stripe and H-bar lines) and prints its line errors |
| `make test` | the tests: pytest for the measurement code, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make layout` | draws the laid-out blocks with Magic into build/layout (also part of `make all`) |

`make skew` runs patterns at typical with qck 3 ns early and 3 ns late against the count and
the ramp, `make blocks` runs every block deck at every corner (doc/blocks.md holds the
results), and `make crossed` runs each block's shortest deck at eight crossed corners that the
locked corners leave out, such as split supplies and the skewed sf and fs processes
(doc/notes/crossed-corners.md holds the results). `make budget` prints each amplifier device's share of
the N-to-P offset difference at one corner (BUDGET_CORNER, ff_cold unless set), on the drawn blocks
and on their schematics (doc/blocks.md, section Mismatch budget). `make flow` routes channel_ctrl with the stock OpenROAD flow in build/flow
and prints its figures, and `make plots` draws the datasheet's curves in doc/plots from the
folder that `make test` leaves. `.ci/run` installs what is missing and runs `make test` from a clean build. The
Python packages (numpy, pytest) are installed by make when they are missing.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | the five leaf schematics |
| spice/ | channel.spice: the analog core and the whole channel above the leaves |
| rtl/, tb/ | channel_ctrl, its co-simulation wrapper, its self-checking testbench and its reset test |
| flow/ | the OpenROAD flow's configuration and SDC for channel_ctrl, and the script that runs it and reads its figures |
| model/ | the channel's real-number model, its parameter extraction from block decks, and its testbenches (trim search, whole lines) |
| benches/ | ngspice decks, the ramp-bus ladders, the stimulus generator and the measurement code |
| benches/blocks/ | block-level design decks, and the short deck of each drawn block's own configuration |
| layout/ | Magic scripts of the drawn blocks, and png.py, which writes their pictures in doc/ |
| signoff/ | camstair.toml, the locked limits, the pending list and one configuration for each drawn block |
| tests/ | pytest, planted faults |
| doc/ | design review and design notes |
