# channel_ctrl testbench

tb/channel_ctrl_tb.sv runs channel_ctrl's RTL around the channel model in Icarus and checks
what the logic does with the model's decisions and held levels. The model runs without
+line_parameters, so the pedestal, weights and settling are ideal and every level error comes
from the logic or the trim. benches/ctrl.py compiles the bench, writes the model's two parameter
files (+path_parameters for the forced paths and the comparator, +channel_parameters for free
steering) and runs it in $SIGNOFF_DIR once for the lines suite and once for each search case. It
then runs tb/channel_ctrl_reset_tb.sv, sums the failures and prints `failures` and
`unknown_outputs`. The rows ctrl_bench and ctrl_reset judge them.

## Stimulus

The parameter files are test stimuli, not measured figures. Each trim cell adds 0.5 mV per code
(binary from trim0 to trim4) and the half cell adds 0.25 mV, the same in both forced paths and at
all three free-steering levels. Code 16 then adds 8 mV, so we give each path's amplifier offset
as the error left at code 16, in trim steps, and write it into the file as that error less 8 mV.
Free steering gets the mean of the two path offsets at every level, which is where the held mean
code should land. A comparator offset goes into both swap entries.

Most cases put the N path's offset 4 steps above the P path's, around the single offset they used
before. A whole-step split moves the two pass codes by 2 in opposite directions, so these cases
keep their held state, while a wrong path in either pass shows up in the pass codes. The split cases use 3.4 steps, where the
held state itself also moves by half a step if the paths are exchanged.

The lines suite uses 1.5 steps on the N path and -2.5 on the P path. The passes end at codes 14 and
18, the held state is code 16 with the half cell, and that trims the free-steering offset of
-0.5 steps to exactly zero, so every code's output can be judged against its ideal level to 1 uV.
A path left forced in a line would add 2 steps (1 mV) to every level.

The buses and the count follow the die. The load is high from the falling edge before edge 0 to
the one after it. The buses sit at Vr(0) through T1 and move to Vr(k) 8 ns after edge k, and dco
moves on the falling edges (or 5 ns either side in the skew cases), so it reads k-1 at rising
edge k. A line lasts 100 periods and is judged 1 us after edge 64. During calibration the buses
sit at Vr(32) (1.6 V).

## Checks

Every calibration is followed edge by edge against the bench's own successive approximation.
At each step's hold the trim must equal the bench's trial code and swap must show the pass. Each
held step strobes exactly once, at least 1.0 us after the hold, with the trim unchanged. The first
hold must come at least 2.3 us after rst_n rises, and each later step must track for at least
0.3 us. cal_en stays high, the selector and the half cell stay off, and loads pulsed every fifth
edge for the first 300 edges (with di at 0xff) must change nothing.

The input path is checked on every edge of the search against the pass the bench is tracking.
force_n and force_p must both be low when rst_n is released, and from the first edge on force_n
must be high through SETTLE and the first pass. The bench moves to the second pass on the edge
where hold falls after the first pass's last strobe, and from there force_p and swap must be high
with force_n low. A pass that ends at code 0 or 31 runs again on the same path. Both must be low
from the edge that raises cal_done. A monitor fails the case whenever both are high together
(the model also stops the run then).

Each pass's final code must equal the code that benches/ctrl.py expects for its path. Pass 1 on the
N path keeps the largest code whose error is at or below minus the comparator's offset, and
pass 2 on the P path the largest whose error is below plus that offset. At cal_done the held state
(twice the trim plus the half cell) must be the bench's c1 + c2 + 1 and also the expected state,
the pass count must match, cal_en, swap, force_n and force_p must be low, the selector must still
be off, and the output error at 1.6 V must lie within the case's limit. The bench stops at once
if any of the expected pass count, state or pass codes is missing from its plusargs.

In each line, hold must be low from the load through edge m after T1 and high from edge m+1
on, for m = di[7:2]. sel_a and sel_b must equal di[1:0] on every edge although di changes after
the load, force_n and force_p must be low on every edge, and a whole line's output must be within
1 uV of 0.4 V + code x 9.375 mV.

Offsets are given in trim steps, N path then P path.

| Case | Stimulus | What it checks |
|---|---|---|
| calibration_with_loads | lines offsets, loads during the search | the search and its paths as above, and that the loads are ignored |
| every_code | codes 0 to 255, one line each | hold edge, selector, free steering and output of every code |
| zero_after_full_scale | code 255, then code 0 | hold stays low through T1 while dco reads 0, and rises on the seventh edge |
| count_late, count_early | dco 5 ns after and before the falling edges, codes 4m + (m mod 4) | hold still on edge m+1 |
| load_while_holding | code 17 cut at edge 40 by 230, code 252 cut at edge 75 by 2 | hold falls on the load edge and the new code takes the line |
| reset_in_first_pass | rst_n low 7 ns after edge 150 of the search (first pass, force_n high) | reset values with both paths free 1 ns later and three edges later, both free at the next release, then a full calibration and a line |
| reset_in_search | rst_n low 7 ns after edge 320 of the search (second pass, force_p high) | the same |
| reset_in_line | rst_n low in a line of code 9 with hold high | the same |
| fraction_plus/minus_0p1, 0p5, 0p9 | 5.1 and 1.1, 5.5 and 1.5, 5.9 and 1.9, and -1.1 and -5.1 to -1.9 and -5.9 | error within half a step (0.25 mV) |
| comparator_plus | 3.3 and -0.7 with +1.2 mV | the two passes cancel the comparator, error within 0.25 mV |
| comparator_minus | -0.7 and -4.7 with -1.2 mV | the same |
| split_plus, split_minus | 5.1 and 1.7 with +0.1 and -0.1 mV | a split that is not a whole number of steps, error within 0.25 mV |
| split_reversed | 1.7 and 5.1 with +0.1 mV | the P path above the N path |
| saturated_high, saturated_low | 22 and 18, -18 and -22 | each pass ends at code 0 (or 31), runs once more on its path and ends, four passes, cal_done rises |
| saturated_n_only | 18.3 and 14.3 | only the first pass repeats, on the N path, three passes |
| saturated_p_only | -12.7 and -16.7 | only the second pass repeats, on the P path, three passes |

The reset test holds rst_n low in two copies of channel_ctrl, one with its inputs driven and one
that sees qck, load, di, dco and decision as x while rst_n is low. It checks all 15 output bits
(force_n and force_p included) of both copies 1 ns after rst_n falls and four edges later, at
power-up (rst_n going from x to low before the first qck edge), in the search and in a line with
hold high.

tests/test_ctrl.py checks benches/ctrl.py without the simulator where it can: the figure parsing,
the expected pass codes by hand (including a split whose held state moves if the paths are
exchanged, and a comparator offset taken at twice its value), and the two files line by line. It
also compiles the bench and runs it once as it should pass, once with the paths exchanged in
the model's file (three failures), and with a missing plusarg or a garbled file, which must stop
the run.

## Results

The work tree of commit fe688f6 printed, from `signoff sim signoff/camstair.toml ctrl --corner
tt` after `make rtl` (RTL and model in Icarus), the same figures as the CI run of commit 673146a:

| Figure | Value | Row |
|---|---|---|
| failures | 0 | ctrl_bench (at most 0), met |
| unknown_outputs | 0 | ctrl_reset (at most 0), met |

The run takes about 7 s of CPU time. Every pass ends at its expected code on the expected path:

| Case | Pass codes | Held state (half steps) | Error at 1.6 V (mV) |
|---|---|---|---|
| lines suite, each calibration | 14, 18 | 33 | 0.00 |
| fraction_plus_0p1, 0p5, 0p9 | 10, 14 | 25 | -0.20, 0.00, 0.20 |
| fraction_minus_0p1, 0p5, 0p9 | 17, 21 | 39 | 0.20, 0.00, -0.20 |
| comparator_plus | 10, 19 | 30 | 0.15 |
| comparator_minus | 19, 18 | 38 | 0.15 |
| split_plus | 10, 14 | 25 | -0.05 |
| split_minus | 11, 14 | 26 | 0.20 |
| split_reversed | 14, 11 | 26 | 0.20 |
| saturated_high | 0 twice, 0 twice | 1 | 2.25 |
| saturated_low | 31 twice, 31 twice | 63 | -2.25 |
| saturated_n_only | 0 twice, 1 | 2 | 0.65 |
| saturated_p_only | 28, 31 twice | 60 | -0.35 |

The saturated cases have no error limit. No RTL bug was found in the split-path change.

## Failure found: track time

The bench's first run (commit f7c88e4) counted 13 failures, one for each completed calibration.
Each search step after the first tracked for 280 ns, not 0.3 us. In TRACK, channel_ctrl lowered
hold on the first edge (timer 0) and raised it on the edge where the timer reached
TRACK_CYCLES - 1, so hold was low for 8 periods. The first step was not affected because hold
had been low since reset. From the RTL alone (decision held low):

| Time (ns) | Edge | State after the edge | hold | trim |
|---|---|---|---|---|
| 3797.5 | 109 | DECIDE | 1 | 24 |
| 3832.5 | 110 | TRACK, timer 0 | 1 | 24 |
| 3867.5 | 111 | TRACK, timer 1 | 0 | 28 |
| 4112.5 | 118 | TRACK, timer 8 | 0 | 28 |
| 4147.5 | 119 | WAIT, timer 0 | 1 | 28 |

Fix: DECIDE now lowers hold as it hands over to TRACK, so every step tracks for nine periods
(315 ns). The search's length is unchanged.

## Planted fault

tests/faults/mean_without_half_step.patch drops the `+ 6'd1` from mean_sum, so the held state is
c1 + c2, half a trim step low. On a copy of the work tree of commit fe688f6 with the patch
applied, the same command printed failures = 438 (unknown_outputs = 0), as did the faults check
of the CI run of commit 673146a. The failures come
from the held state against the bench's pass codes and against the expected state (38, two for
each of the 19 completed calibrations), the calibrated error (9, for example -0.25 mV in the
lines suite and -0.45 mV in fraction_plus_0p1) and every judged line (391).
