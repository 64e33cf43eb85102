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

The switches are 1/1 NMOS devices on the diode nodes of the tail mirrors (near 0.7 V). They drop
4 to 14 mV with the steering current and under 1 mV with a keep-warm current (schematic at tt and
ss_cold, in a scratch deck of the amplifier and trim DAC, not kept), and each feeds the saturated
drain of a current source, so the drop moves no current. With the tail forced into one path and
the idle path's keep-warm off, the passes find -(Vos_N + c)/k_N and -(Vos_P - c)/k_P for a
comparator offset c, and with equal trim gains k their mean cancels c and lands midway: +d/2 at
code 32 and -d/2 at code 224, whatever the corner and whatever vmid does during the search.

## The steering reference

vmid used to come from four 0.42/20 PMOS diodes in subthreshold, which took milliseconds to
settle at -40 C. It now comes from two of them between vdda and vss, each with its body on its
source, so each diode sits at half the supply, above threshold. It draws 0.11 uA at ss_cold,
0.18 uA at tt and 0.25 uA at ff_hot, and on the 0.1 pF of CV it follows the 5 us supply ramp to
within 0.4 mV by 6 us at every corner. These figures, and those of the two variants below, come
from the divider alone on the kit's models in a scratch deck outside the project, not kept. A
divider of two stacked pairs, for half the current, lagged 10 to 19 mV at 6 us, and a larger CV
of 0.2 pF lagged 7 mV at ss_hot, so neither was kept.

In the channel the output swings by a few hundred millivolts while the amplifier powers up and
while calibration starts, and vmid takes part of that through its wiring. The first drawing ran
vmid on the channel router's tracks and a metal3 spine, with 10 fF to signal nets (3.3 fF to st,
1.1 fF to fb), and vmid was 7.3 mV (tt) and 7.7 mV (ss_cold) off at the release of rst_n
(patterns on the work tree of commit fe688f6, extracted). It now runs on one metal4 line along
the block's top edge over a vss plane, with 0.7 fF of wiring to signal nets. patterns prints
vmid's distance from its final value at the release of rst_n and at cal_done, the larger, as
row vmid_settle (at most 5 mV). In the CI run of commit 673146a it is 0.04 to 3.59 mV, worst at
ss_cold, and vmid moves by up to 6.4 mV during the search, which does not use it.

## Trim gains of the two paths

The codes average trim currents, so the mean lands midway only if the two forced paths have the
same trim gain. We print their ratio r (P over N, both at 1.6 V) as `path_gain_ratio`. Without
mismatch, from linearity on the extracted blocks in the CI run of commit 673146a:

| Corner | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| r | 1.086 | 0.967 | 1.183 | 1.024 | 1.233 |

The P path reaches its pairs through NMOS followers whose body effect leaves a gain of 0.75 at
1.6 V (0.79 at 2.5 V), while the PMOS followers in their own wells give 0.99 (small-signal gains
at tt from a scratch deck of the schematic, not kept). The N pairs (1.5/6)
run in moderate inversion, so their gm per current rises more when cold than the P pairs' (8/3),
and r follows temperature. With mismatch r spreads further, about 0.07 sigma, mostly from the
weak-inversion tail mirrors (MDN/MTN, MDP1/MDP2, MDQ/MTP, each unit near 8% of current
mismatch).

The landing error then follows r. With a trim gain ratio r, the midpoint of the errors at codes
32 and 224 moves by about -(r - 1) d / 4 (results below). What is left comes from the half-step
resolution of the held mean and from each path's offset changing between 1.6 V forced and its
end of the range.

A sweep of the N pairs' geometry shows the way to a flat r. It ran in a scratch deck outside the
project (the schematic netlist with the pair sizes edited, a unity follower on the trim DAC, the
paths forced by ideal sources, no mismatch), which is not kept. At equal area, 3/3 pairs give r
from 1.49 to 1.71 over the corners and 6/1.5 pairs 1.71 to 1.83, because the N pairs move into
weak inversion like the P pairs. Making the P pairs more strongly inverted instead (4/6) spreads
r further, 1.36 to 1.65. With 6/1.5 N pairs the N path's gm rises by about 60%, so the N tails
would have to drop to about 0.57 of today's current to bring r to about 1.00 +-0.03 (scaling the
sweep's figures, since weak-inversion gm follows current) without moving the
loop's crossover at the bottom of the range. The N tails also set the slew there, and the slew
is already short of its 1.6 V/us target when cold (crossed_slew_cold in signoff/pending), so
this trades the calibration's landing against settling. It belongs with the input stage's
redesign for d, and has not been done.

## Results

The trim study at 20 seeds and four corners in the CI run of commit 673146a, on the drawn
amplifier and trim DAC extracted:

| Corner | trimmed_error, worst (seeds over 6 mV) | half of abs(d), worst (seeds over 6 mV) | d, mean and sigma | midway_excess, worst (seeds over 0.5 mV) | r, range |
|---|---|---|---|---|---|
| ss_hot | 8.26 mV (5) | 8.08 mV (4) | +4.64, 7.84 mV | 1.41 mV (4) | 0.91 to 1.03 |
| ss_cold | 9.23 mV (5) | 8.08 mV (3) | +4.26, 7.98 mV | 1.92 mV (9) | 1.08 to 1.30 |
| ff_hot | 8.75 mV (4) | 8.41 mV (4) | +5.53, 7.92 mV | 0.93 mV (5) | 0.96 to 1.09 |
| ff_cold | 9.34 mV (5) | 8.08 mV (4) | +4.62, 8.14 mV | 1.42 mV (10) | 1.12 to 1.35 |

The worst trimmed error fell from 14.28 mV (CI run of commit bd97b13, free split) to 9.34 mV, and
the seeds over 6 mV from 3 to 12 a corner to 4 or 5. On 3 or 4 of them a corner half of abs(d)
is itself over 6 mV, so no single trim code can meet the row there, and d must shrink. Over the
80 samples the midpoint of the errors at codes 32 and 224 follows -(r - 1) d / 4 with a slope of
-1.09 and a correlation of 0.62, and what is left has a sigma of 0.45 mV. midway_excess, the
trimmed error less half of abs(d), misses its 0.5 mV at every corner, most when cold, where r is
largest.

Seed 7 shows a second limit of forcing. With one path forced, a pass must reach that path's
whole offset, not the mix that free steering gave at 1.6 V. Its P path errs by 26.2 mV at 1.6 V
with the trim at midscale at ss_cold, while its cells reach 24.0 mV below midscale, so the second
pass ends at code 0 with 2.2 mV left, and the held mean lands 1.9 mV off midway. The pretrim error
of that seed is 25 mV at 2.5 V.

The mean of d is +4.3 to +5.5 mV here, against about +1 mV in the run of commit 430f81e. The
drawn amplifier has new devices, so its mismatch draws are new, and the mean of 20 draws has a
sigma near 1.8 mV. Without mismatch d is +0.3 to +1.5 mV (trim_temperature at tt and ff_hot, cold
and hot, on the work tree of commit fe688f6). A first study on that work tree, before vmid's
route was redrawn (which moved the draws again), gave 6.64 to 8.36 mV and 3 seeds over 6 mV at
each corner, with midway_excess up to 1.20 mV; 20 seeds are a small sample of d.

The old study ran 24 operating points a sample with free steering. The new one runs 14 with the
paths forced, the comparator's trip search, the search on the model, and then 6 with free
steering at the held and the reset trim only, so the trimmed and pretrim errors are read on the
transistors rather than built from the cells.

## Where the landing error comes from

We split each seed's landing error m, the mean of the trimmed errors at codes 32 and 224 (so
that the trimmed error is half of abs(d) plus abs(m)), into three parts, from the run folders of
the CI run of commit 673146a (79 of the 80 samples, one of which held the reset state and gives
no slope). The forced tables give each path's continuous trip state and the state where the two
forced errors cancel, and the held and reset states' end errors give the state where the end
errors cancel. All figures are in mV:

| Corner | sigma of m | rounding of the passes | gain ratio | level shift | worst abs(m) |
|---|---|---|---|---|---|
| ss_hot | 0.46 | 0.45 | 0.09 | 0.13 | 1.41 |
| ss_cold | 0.66 | 0.46 | 0.34 | 0.21 | 1.92 |
| ff_hot | 0.39 | 0.33 | 0.10 | 0.18 | 0.93 |
| ff_cold | 0.65 | 0.35 | 0.43 | 0.23 | 1.42 |

The gain-ratio part follows -(r - 1) d / 4 with a correlation of 0.996. The level shift, each
path's offset moving between 1.6 V forced and its end of the range, is the smallest part. The
largest is the rounding of the passes, which also carries the comparator's offset (about 1 mV
each way) wherever r is not 1.

The rounding sets a floor of its own. Each pass ends on a whole trim code, half a code either
side of its trip, and the held mean of two such codes can sit up to one state (half a code) off.
A state is 0.61 to 0.76 mV at 1.6 V forced here, so even with r = 1 and no level shift the
landing error spreads over +-0.7 mV with a sigma near 0.29 mV, and 3 to 14% of seeds land more
than 0.5 mV off (a Monte Carlo of two uniform roundings, for states of 0.6 to 0.8 mV). Over 80
seeds some always do. In the run, 13 seeds had a rounding part over 0.5 mV, 8 a gain-ratio part
and 2 a level shift. Passes of six steps that resolve a state would not help: the held state
then rounds their mean instead, and the same Monte Carlo gives the same share of seeds over
0.5 mV. A landing within 0.5 mV at every seed needs a held state finer than the trim DAC's 5 bits
and half step give over the range that the offsets need, so trim_midway stays open.

## Equal trim gains by sizing

The plan asks for the two forced paths' trim gains to agree within a few percent at every
corner. A sweep of the pairs' sizes found no such point at equal tail currents. It ran in a
scratch deck outside the project (the schematic netlist of commit e71f706 with sizes edited,
the schematic trim DAC with all five binary cells switched, paths forced by ideal sources at
1.6 V, no mismatch), and it reproduces the r of the extracted blocks in the CI run to within
0.007.

| N pairs | P pairs | PMOS followers' body | r over the five corners | spread |
|---|---|---|---|---|
| 1.5/6 | 8/3 | source (as built) | 0.963 to 1.227 | +-12% |
| 1.5/8 | 8/3 | source | 0.850 to 1.105 | +-13% |
| 1.5/6 | 16/3 | source | 0.892 to 1.141 | +-12% |
| 2/4 | 8/3 | source | 1.252 to 1.508 | +-9% |
| 1.5/6 | 8/3 | vdda | 0.753 to 0.977 | +-13% |
| 2/4 | 8/3 | vdda | 0.980 to 1.200 | +-10% |
| 3/3 | 2/6 | vdda | 2.232 to 2.346 | +-2.5% |

r falls when hot and rises when cold because, with the PTAT bias, the N pairs' gm per current
(9.2 to 17.3 /V from hot to cold at 1.6 V forced) moves differently from the P pairs' (14.2 to
21.4 /V). Only with the N pairs wide and in weak inversion and the P pairs long and nearer
strong inversion does r stop moving with temperature, and then it is 2.3: the N tails would
need 0.43 of the P tails' current, which cuts the slew at the bottom of the range to less than
half, and it is already short of its target when cold. Moving the PMOS followers' bodies to vdda gives them the NMOS
followers' body effect (the N path's trim correction rises by 27% at tt, as their gain falls)
and recentres r, but does not flatten it. Centring r alone (N pairs 1.5/8) would halve the gain-ratio part when cold and double it
when hot, so it was not drawn. The gain ratio goes with the input stage's redesign for d.
