# cal_done during the supply ramp

cal_done leaves channel_ctrl's register through a kit buffer (sky130_fd_sc_hd__buf_2 on vddd),
and a 50 fF MIM capacitor (sky130_fd_pr__cap_mim_m3_1, 5 x 5 um, `xcap_done` in
spice/channel.spice) is placed from the pin to vss beside the buffer. The capacitor keeps
cal_done below 1% of vddd while the supplies ramp. Once vddd is up it is just another load on
the buffer, and the rising edge at the end of calibration moves by 0.2 to 0.3 ns.

## Why the pin rose

Before the capacitor was added, cal_done rose to 0.16 to 0.46 V while vddd ramped and fell back
before vddd reached about 0.8 V (CI run of commit bd97b13, extracted core). The logic is not
the source. rst_n is low from time zero, and the asynchronous reset reaches the register at once,
so Icarus sets the reset values 1 ns into the run (trim4 goes high then) and cal_done is 0 from
the first step. The output bridge never leaves its low level, so its undefined level (0.9 V, midway
between its levels) is never used, and the buffer's input is held at 0 V through the whole ramp.

The buffer lifts the pin by itself. While vddd is below the NMOS threshold, no transistor in
the buffer conducts more than leakage, so its internal node and its output are set by their
capacitances. The PMOS drains sit in the n-well on vddd, and their junction capacitance couples
the ramp into both nodes. The bench loads the pin with nothing else, so the pin followed about
0.6 of vddd. When vddd reaches the point where the first stage pulls its output high, the
output NMOS turns on and the pin drops to 0 V within about 100 ns. The turn-on point follows
the NMOS threshold, so in that CI run the peak came at a vddd of 0.24 V at ff_hot and 0.77 V at
ss_cold.

We saw it in the patterns deck at tt, cut to 7 us, with the buffer's input and its internal
node (`a_27_47#`) saved:

| Time (us) | vddd (V) | Buffer input (V) | Internal node (V) | cal_done (V) |
|---|---|---|---|---|
| 0.5 | 0.180 | 0 | 0.098 | 0.107 |
| 1.0 | 0.360 | 0 | 0.197 | 0.214 |
| 1.5 | 0.540 | 0 | 0.436 | 0.220 |
| 1.6 | 0.576 | 0 | 0.551 | 0.001 |

## The fix

The capacitor to vss is far larger than the drains' capacitance to the well, so the coupled
charge lifts the pin by about 10 mV at most. It draws no current and does not depend on
the ramp rate, because the lift is a capacitive division. On slow ramps the leakage of the
output NMOS holds the pin low as well. We also tried a stronger first stage (stacked NMOS and
a standard-threshold PMOS), but the output NMOS is itself below threshold at these supplies,
so the peak stayed above 10% of vddd at ss_cold.

On the die, the receiving gate and its wire add capacitance to the pin and can only help. The
bench still leaves the pin unloaded, so the figures below include none of it.

## Figures

patterns prints `cal_done_before_reset_pct`, the highest level of cal_done before rst_n is
released, as a share of the final vddd. The row cal_done_power_up in signoff/camstair.toml
allows at most 10% at every corner.

| Corner | Without the capacitor | With the capacitor | With the capacitor, drawn amplifier |
|---|---|---|---|
| tt | 17.24% (0.31 V at 1.41 us, vddd 0.51 V) | 0.46% | 0.46% |
| ss_hot | | 0.37% | |
| ss_cold | 27.04% (0.46 V at 2.25 us, vddd 0.77 V) | 0.58% | 0.58% |
| ff_hot | | 0.35% | |
| ff_cold | | 0.56% | |

The first two columns come from `signoff sim signoff/camstair.toml patterns --corner CORNER
--schematic` on the work tree of commit 430f81e, with force_n and force_p wired and vmid in the
amplifier. The amplifier is simulated on its schematic there, because its layout had no force_n
and force_p pins at first. The column without the capacitor is the same tree with `xcap_done`
left out. The last column is the same command without `--schematic`, run once the layout had
those pins, with the sampling network and the amplifier extracted. cal_done still rises at
21.04 us at every corner, and the lines and the held trim are unchanged by the capacitor.

The core's other controls leave the register through the same kit buffers and see the same lift
during the ramp (hold reached 0.29 V at the input of its level shifter at 1.5 us, in the 7 us
deck above). The level shifters are built to power up with their outputs low, and doc/blocks.md
gives their outputs at 0.10 V at most during the ramp, so we left those buffers as they are.
