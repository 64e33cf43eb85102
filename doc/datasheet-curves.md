## Typical curves

The curves below come from the sign-off run of commit {commit}. The whole-channel benches
simulate the extracted core, which is the three drawn blocks (sampling_network,
interpolating_amp and trim_dac) with their wiring capacitance, and the level shifters, the
comparator and the kit's logic cells as schematics, with channel_ctrl's RTL driving them as
digital nodes. The linearity and mismatch curves come from the channel model, a real-number model
in Icarus whose parameters are measured on the same blocks at the same corner.

### Transfer curve, INL and DNL

![Line-end output, INL and DNL against code](plots/linearity.png)

The linearity bench runs one line per code on the model and reads the output 1 us after the last
hold. INL is taken against the straight line through codes 0 and 255, so the zero and gain
errors are left out of it. The worst INL is {inl_lsb} LSB at code {inl_worst_code} ({inl_corner})
and the worst DNL is {dnl_lsb} LSB ({dnl_corner}). Because the model carries no noise and no
mismatch, these curves show the systematic shape of the interpolation and the amplifier gain.

### H-stripe lines

![Output over four H-stripe lines at tt](plots/hstripe.png)

The patterns bench drives codes 0, 255, 0 and 255 on the extracted core at tt, each line after
the first lengthened so that the output can be seen to settle. The grey trace is the Vr(n) bus,
which the output follows until its capacitors are held, and the crosses mark where each line is
judged against its ideal level (dashed). The largest line-end error at tt is {function_typical_mv} mV,
and the output moves {settling_mv} mV between the judging instant and the end of a long line at
the worst corner ({settling_corner}).

### H-bar line ends

![H-bar line ends, codes 126 to 129, every corner](plots/hbar.png)

The same bench then runs codes 126 to 129, which cross the middle of the range in single LSB
steps. Each panel shows the output less its ideal level from 1.2 us before the last hold to the
end of the line, at every corner, with the panel height set to the 6 mV limit. The worst
line-end error over all lines and corners is {function_mv} mV at {function_corner}.

### Calibration from power-up

![Supply, output, cal_done and trim state after power-up at tt](plots/calibration.png)

vddd ramps over the first 5 us and rst_n is released at 6 us. A successive-approximation search
then sets the five trim bits one at a time, runs again with the comparator inputs exchanged, and
holds the mean of the two codes, with the half bit carrying its half step. The lower panel shows
the trim state as 2 x code + half, read from the trim registers of the extracted core at tt. cal_done rises at {calibration_time_us} us with the trim at
{trim_half_steps} half steps, and the first line starts soon after.

### Error after trim over 20 seeds

![Trimmed and untrimmed error for 20 seeds at four corners](plots/trim.png)

The trim_mismatch bench draws 20 mismatch seeds at ss_hot, ss_cold, ff_hot and ff_cold. For each
seed it measures the amplifier offsets and the trim steps on the extracted blocks, then runs
channel_ctrl's search on the model and reads the output at codes 32, 128 and 224. Each point is
the worst of the three codes, before trim (open squares) and after (filled). {trimmed_over} of the 80
seeds end above 6 mV, the worst at {trimmed_error_mv} mV ({trimmed_corner}, seed
{trimmed_seed}), against {pretrim_error_mv} mV before trim.

### Loop gain and phase

![Loop gain and phase at three input levels](plots/loop.png)

The loop bench breaks the amplifier loop at fb on the extracted core with the column load
(7 kohm, 30 pF) and the comparator off. Solid lines are tt and dashed lines are the corner with
the least phase margin. The phase margin is {pm_tt_deg} degrees at tt and {phase_margin_deg}
degrees at {pm_corner}, the worst of the three input levels, with the loop crossing 0 dB at
{crossover_mhz} MHz at 1.6 V and tt.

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
| tt | 443 | 0.4 | 204 | 487 |
| ss_hot | 514 | 0.4 | 227 | 562 |
| ss_cold | 395 | 2.8 | 179 | 433 |
| ff_hot | 487 | 0.4 | 227 | 537 |
| ff_cold | 367 | 1.6 | 179 | 408 |

These come from `signoff sim benches/blocks/blocks.toml amp_noise` at each corner on commit
1959ae8. The worst total, 562 uV rms, is 0.06 LSB. At 1.6 V and tt the output noise density stays
between 110 and 170 nV/rtHz from 10 kHz to about 5 MHz, so starting the integral at 100 Hz
instead of 1 Hz lowers the tt figure by less than 1 uV (both checked on a copy of the deck).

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
| trim.png | trim_mismatch | ss_hot, ss_cold, ff_hot, ff_cold, 20 seeds each | model on extracted offsets |
| loop.png | loop | tt and the worst phase margin | extracted core |
