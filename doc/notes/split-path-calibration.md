# Split-path calibration

At code 32 only the N path (PMOS followers into the N pairs) conducts and at code 224 only the
P path, while at code 128 both share the tail in a split that moves with the corner (44% N at
ss_hot, 91% at ff_cold on the first drawn amplifier). A search on that split leaves the other
path's share of the N-to-P offset difference d at each end, so it cannot land midway.

The search now forces the input path. channel_ctrl raises force_n from SETTLE through the first
pass and force_p through the second, whose comparator inputs are exchanged, and both are low
whenever cal_en is low. The amplifier takes the forcing on the drains of the steering pair, never
on vmid:

| Device | Path | Gate | Open while |
|---|---|---|---|
| MXFN | MSF's drain (df) to the N tails (sn) | force_pb | P is forced |
| MXFP | df to the P tails (sp) | force_p | not forcing P |
| MXRP | MSR's drain (dr) to sp | force_nb | N is forced |
| MXRN | dr to sn | force_n | not forcing N |
| MXKN | N keep-warm (kn) to sn | force_pb | P is forced |
| MXKP | P keep-warm (kp) to sp | force_nb | N is forced |

The switches are 1/1 NMOS devices on the diode nodes of the tail mirrors (near 0.7 V), so they
carry the steering currents with a few millivolts of drop. With the tail forced into one path and
the idle path's keep-warm off, the passes find -(Vos_N + c)/k_N and -(Vos_P - c)/k_P for a
comparator offset c, and with equal trim gains k their mean cancels c and lands midway: +d/2 at
code 32 and -d/2 at code 224, whatever the corner and whatever vmid does during the search.

## The steering reference

vmid used to come from four 0.42/20 PMOS diodes in subthreshold, which took milliseconds to
settle at -40 C. It now comes from two of them between vdda and vss, each with its body on its
source, so each diode sits at half the supply, above threshold. It draws 0.11 uA at ss_cold,
0.18 uA at tt and 0.25 uA at ff_hot, and on the 0.1 pF of CV it follows the 5 us supply ramp to
within 0.4 mV by 6 us at every corner (the divider alone, simulated outside the project). A
divider of two stacked pairs, for half the current, lagged 10 to 19 mV at 6 us, and a larger CV
of 0.2 pF lagged 7 mV at ss_hot, so neither was kept.

## Trim gains of the two paths

The codes average trim currents, so the mean lands midway only if the two forced paths have the
same trim gain. We print their ratio r (P over N, both at 1.6 V) as `path_gain_ratio`. Without
mismatch, on the schematic with the PTAT bias:

| Corner | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| r | 1.08 | 0.96 | 1.18 | 1.02 | 1.23 |

The P path reaches its pairs through NMOS followers whose body effect leaves a gain of 0.75 at
1.6 V (0.79 at 2.5 V), while the PMOS followers in their own wells give 0.99. The N pairs (1.5/6)
run in moderate inversion, so their gm per current rises more when cold than the P pairs' (8/3),
and r follows temperature. With mismatch r spreads further, about 0.07 sigma, mostly from the
weak-inversion tail mirrors (MDN/MTN, MDP1/MDP2, MDQ/MTP, each unit near 8% of current
mismatch).

The landing error then follows r. With a trim gain ratio r, the midpoint of the errors at codes
32 and 224 moves by about -(r - 1) d / 4. On the 80 samples of the trim study below a fit of the
measured midpoint against that estimate has a slope of -0.86 and a correlation of 0.65, and what
is left has a sigma of 0.32 mV, from the half-step resolution of the held mean and from each
path's offset changing between 1.6 V forced and its end of the range.

A sweep of the N pairs' geometry (schematic, no mismatch) shows the way to a flat r. At equal
area, 3/3 pairs give r from 1.49 to 1.71 over the corners and 6/1.5 pairs 1.71 to 1.83, because
the N pairs move into weak inversion like the P pairs. Their gm then rises by about 60%, so the
N tails would have to drop to about 0.6 of today's current to bring r near 1 without moving the
loop's crossover, which changes slew, phase margin and the kick on the held nodes. That belongs
with the input stage's redesign for d, and has not been done.

## Results

The trim study at 20 seeds and four corners, on the drawn amplifier and trim DAC extracted, the
work tree of commit fe688f6 (`signoff sim signoff/camstair.toml trim_mismatch --corner
ss_hot,ss_cold,ff_hot,ff_cold -j 4`):

| Corner | trimmed_error, worst (seeds over 6 mV) | half of abs(d), worst (seeds over 6 mV) | d, mean and sigma | midway_excess, worst (seeds over 0.5 mV) | r, range |
|---|---|---|---|---|---|
| ss_hot | 6.64 mV (3) | 6.47 mV (3) | +3.98, 7.18 mV | 1.16 mV (4) | 0.91 to 1.03 |
| ss_cold | 7.23 mV (3) | 6.91 mV (3) | +3.71, 7.44 mV | 0.86 mV (7) | 1.06 to 1.31 |
| ff_hot | 7.30 mV (3) | 7.03 mV (3) | +4.91, 7.13 mV | 0.88 mV (2) | 0.96 to 1.09 |
| ff_cold | 8.36 mV (3) | 7.20 mV (3) | +4.07, 7.52 mV | 1.20 mV (8) | 1.11 to 1.36 |

The worst trimmed error fell from 14.28 to 8.36 mV, and the seeds over 6 mV from 3 to 12 a corner
to 3 at every corner. Those three are the seeds whose half of abs(d) is itself over 6 mV, so no
single trim code can meet the row on them, and d must shrink. The mean of d moved from about +1
to about +4 mV. The extracted amplifier has new devices, so its mismatch draws are new, and the
mean of 20 draws has a sigma of 1.6 mV. Without mismatch d is +0.3 to +1.5 mV (trim_temperature
at tt and ff_hot, cold and hot). midway_excess, the trimmed error less half of abs(d), misses its
0.5 mV at every corner, most at the cold corners where r is largest.

The old study ran 24 operating points a sample with free steering. The new one runs 14 with the
paths forced, the comparator's trip search, the search on the model, and then 6 with free
steering at the held and the reset trim only, so the trimmed and pretrim errors are read on the
transistors rather than built from the cells.
