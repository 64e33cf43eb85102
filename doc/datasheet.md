# camstair: 8-bit AMOLED column-driver channel on SKY130

camstair is one channel of an AMOLED source driver, built to repeat hundreds of times on a die.
It drives one column line from an 8-bit code with 9.375 mV steps from 0.4 V to 2.79 V, and
trims its own amplifier offset at power-up. It draws about 17 uA from the 3.3 V supply and
nothing from the 1.8 V logic supply between lines.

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
| sampling_network | three paths of a 2:1 selector, a T-switch with dummies and a 100 fF MIM capacitor | {area_sampling_network} um2 (drawn) |
| interpolating_amp | source followers on each held input and on the feedback, three 2:1:1 complementary pairs with steered tails, folded-cascode summing stage, class-AB output | {area_interpolating_amp} um2 (drawn) |
| trim_dac | 5-bit binary current DAC and a half-step cell, 3.75 nA units, each cell steered to one side of the summing stage | {area_trim_dac} um2 (drawn) |
| comparator | preamplifier and latch, powered only during calibration | schematic, not drawn |
| level_shifter (6) | 1.8 V to 3.3 V, both senses, no static current | schematic, not drawn |
| channel_ctrl | line latches and match, the offset search | {area_ctrl} um2 of sky130hd cells ({core_ctrl} um2 core) |

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdda, vss | supply | 3.3 V +-5%, 0 | analog supply and ground |
| vddd | supply | 1.8 V +-5% | logic supply |
| ibias | input | 1 uA at 27 C, PTAT, into the pin | amplifier and comparator bias |
| ibias_trim | input | 30 nA, temperature-independent, into the pin | trim DAC reference |
| vrn, vrp | input | 0.4 to 2.8 V | ramp buses Vr(n) and Vr(n+1) |
| qck | input | 1.8 V, 35 ns period | clock |
| dco[5:0] | input | 1.8 V | broadcast count, moves on qck falling edges |
| di[7:0], load | input | 1.8 V | code, latched when load is seen on a qck rising edge |
| rst_n | input | 1.8 V | released 1 us after both supplies are good, starts calibration |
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
| ramp buses | 37.5 mV steps at qck rising edge + 8 ns or later, settled within 27 ns |
| supply ramp | up to 5 us, rst_n released 1 us after both supplies are within 5% |

## Operation

A line starts when load is seen on a qck rising edge. channel_ctrl latches di, sets the
selector from di[1:0] and lets the capacitors track. For six periods (T1) the ramp generator
resets the buses to Vr(0) and Vr(1). From the seventh rising edge on, the channel holds on the
edge after the count equals di[7:2], when every bus has settled for 27 ns and none has moved
yet. The last possible hold is 2.45 us into the line, and the output is valid 1 us later.

After rst_n rises the die holds the buses at the code-128 level. channel_ctrl enables the
comparator and runs five successive-approximation steps, each tracking for 315 ns, holding,
waiting 1.0 us and strobing the comparator once, so each decision sees the pedestal and droop of
a line at its judging instant. A second pass runs with the comparator inputs exchanged, and the
mean of the two codes is held, the half-step cell carrying its half. A pass that ends at either
end of the range is repeated once. cal_done then rises, {calibration_time_us} us after the
supplies start to ramp, and loads are taken from then on.

## Results

Every figure below comes from the CI run of commit {commit} (`.ci/run` on a clean clone, which
runs `signoff run` on every configuration in signoff/). Source says what was simulated: the
extracted core is the three drawn blocks with their wiring capacitance and the level shifters,
comparator and kit logic cells as schematics; the model is channel_model.sv with every
parameter measured in the same run on the extracted blocks at the same corner and seed.

{results_table}

{misses}

## Typical curves

{curves}
