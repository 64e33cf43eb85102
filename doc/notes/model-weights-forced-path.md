# Model weights taken on a forced path

The model's amplifier deck (model/parameters.py) runs an operating point for every trim state at
each level, and then each input's gain at 1 Hz and the settling steps on the same circuit. Once
the operating points gained the forced-path columns, the last of them left the P path forced,
and the gains and the settling that followed were measured on it. The weights then read exactly
2:1:1 at 0.7 V, where only the N pairs work in a line, and the model would not have seen a
weight error in the N pairs.

The planted fault that widens the tails of the weight-1 N pairs found it. On linearity at tt
(work tree of commit bf3f059, with the fault applied) the weights stayed at 0.5, 0.25 and 0.25
and dnl at 0.004 LSB, while a scratch deck of the faulted schematic gave gains of 0.433 and 0.283
from in_a and in_b at 0.7 V.

The weight lines now set both path controls low before the first gain, and a test in
tests/test_model_figures.py holds that order. With the fix the faulted amplifier's weights read
0.433, 0.283 and 0.283 at 0.7 V and dnl 0.43 LSB at tt, and the faults check of the CI run of
commit 673146a catches it at every corner (0.38 to 0.50 LSB). The unfaulted weights stay at
2:1:1 to 6 digits, since no mismatch is drawn for linearity.
