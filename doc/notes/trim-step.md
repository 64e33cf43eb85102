# Trim step eight times too coarse

The first trim DAC had a 27 nA unit, so one code step moved 54 nA between the two summing-stage
nodes. That unit came from a planning figure of about 45 uS of total input gm. The amplifier as
built steers 1.75 uA between its pair polarities at gm/ID of 12 to 15 and reads the trim current
at the folding nodes, which gives 0.143 to 0.191 mV/nA (amp_dc at every corner in `make blocks`,
schematic). A 54 nA step was therefore 8 to 10 mV, against the 1.6 mV allowed.

We cut the unit to 3.75 nA. The DAC's reference now takes 30 nA from ibias_trim into eight
diode-connected units, so each binary unit mirrors an eighth of it. The trim_dac deck in `make blocks`
(schematic) gives a 7.48 to 7.54 nA step over the five corners. On the amplifier that step is
about 0.53 mV at 1.6 V and the range 16.7 mV in all (trim_mismatch at ss_hot,
doc/notes/trimmed-error.md), half of the 1.07 to 1.44 mV first estimated here, because the
amp_dc figure is per nA of half the differential change. The units now run in weak inversion,
so their matching is worse (about 11% of a unit). The trim study with mismatch will show whether
monotonicity holds at every seed.

## Range too small

At 0.53 mV a step, the 31 steps covered only about 8.3 mV either way, while the offset at 1.6 V
has a sigma of about 4 mV. In the first 20-sample trim study at ss_hot several samples held a code
at or near an end of the range. The reference now has four diode-connected units instead of
eight, so each binary unit mirrors 7.5 nA. The same study on commit 7f30c0d holds codes 13 to 41 of
0 to 63, none at an end, with the largest step between adjacent states 0.55 to 0.78 mV, under
the 1.6 mV allowed. The two freed units of the common-centroid array are drawn as dummies.

