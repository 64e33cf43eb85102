# camstair

camstair is one channel of an AMOLED source driver on SKY130: an 8-bit column driver that trims
its own amplifier offset at power-up and holds every output within 6 mV of its code at about
30 uW. It repeats hundreds of times on a source-driver die, so it is built for small current and
area.

The channel uses ramp-signal column driving with two-step interpolation. Two shared ramp buses,
Vr(n) and Vr(n+1) one 37.5 mV step apart, climb 64 steps from 0.4 V to 2.8 V in each 3.5 us
line. The channel tracks both buses on three 100 fF MIM capacitors and holds them when the
broadcast count equals the six MSBs of its code. The two LSBs choose which bus feeds each
capacitor, and the amplifier weights its three inputs 2:1:1, so the output lands on one of four
quarter steps (9.375 mV) between the buses. At power-up a successive-approximation search over
a 5-bit trim DAC, run twice with the comparator inputs exchanged, cancels the amplifier offset
at the code-128 level.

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
    |             out     vrn              +---^-------------------+
    +---------------- trim currents -----------+
```

## Results

The table is filled from sign-off runs of the schematics (no block is drawn yet). Each figure
names its run.

RESULTS_TABLE

## Using it

The project needs the machine's EDA tools on the PATH: ngspice (with XSPICE and its Icarus
co-simulation), xschem, Icarus Verilog and `signoff`, the project's sign-off command, with the
SKY130 kit under `$PDK_ROOT`. `signoff` ends each run with its verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make typical` | builds the netlists, RTL and stimulus, then runs the whole channel at the typical corner (power-up calibration, H-stripe and H-bar lines) and prints its line errors |
| `make test` | the tests: pytest for the measurement code, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |

`make skew` runs patterns at typical with qck 3 ns early and 3 ns late against the count and
the ramp. `.ci/run` installs what is missing and runs `make test` from a clean build.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | the five leaf schematics |
| spice/ | channel.spice: the analog core and the whole channel above the leaves |
| rtl/, tb/ | channel_ctrl and its co-simulation wrapper |
| benches/ | ngspice decks, the ramp-bus ladders, the stimulus generator and the measurement code |
| benches/blocks/ | block-level design decks, not part of sign-off |
| signoff/ | camstair.toml, the locked limits and the pending list |
| tests/ | pytest, planted faults |
| doc/ | design review and design notes |
