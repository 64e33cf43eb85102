# channel_ctrl testbench

tb/channel_ctrl_tb.sv runs channel_ctrl's RTL around the channel model in Icarus and checks
what the logic does with the model's decisions and held levels. The model runs without
+line_parameters, so the pedestal, weights and settling are ideal and every level error comes
from the logic or the trim. benches/ctrl.py compiles the bench, writes the model's parameter files
and runs it in $SIGNOFF_DIR once for the lines suite and once for each search case. It then runs
tb/channel_ctrl_reset_tb.sv, sums the failures and prints `failures` and `unknown_outputs`. The
rows ctrl_bench and ctrl_reset judge them.

## Stimulus

The parameter files are test stimuli, not measured figures. Each trim cell adds 0.5 mV per code
(binary from trim0 to trim4), the half cell adds 0.25 mV, and all three levels are equal. Code 16
then adds 8 mV, so we give an amplifier offset as the error left at code 16, in trim steps, and
write it into the file as that error less 8 mV. A comparator offset goes into both swap entries.
The lines suite uses an offset of -0.5 steps, which code 16 with the half cell trims to exactly
zero, so every code's output can be judged against its ideal level to 1 uV.

The buses and the count follow the die. The load is high from the falling edge before edge 0 to
the one after it. The buses sit at Vr(0) through T1 and move to Vr(k) 8 ns after edge k, and dco
moves on the falling edges (or 5 ns either side in the skew cases), so it reads k-1 at rising
edge k. A line lasts 100 periods and is judged 1 us after edge 64. During calibration the buses
sit at Vr(32) (1.6 V).

## Checks

Every calibration is followed edge by edge against the bench's own successive approximation.
At each step's hold the trim must equal the bench's trial code and swap must show the pass. Each
held step strobes exactly once, at least 1.0 us after the hold, with the trim unchanged. The first
hold must come at least 1.3 us after rst_n rises, and each later step must track for at least
0.3 us. cal_en stays high, the selector and the half cell stay off, and loads pulsed every fifth
edge for the first 300 edges (with di at 0xff) must change nothing. At cal_done the held state
(twice the trim plus the half cell) must be the bench's c1 + c2 + 1, the pass count and the
state must equal what benches/ctrl.py expects from the comparator's trip points, the selector
must still be off, and the output error at 1.6 V must lie within the case's limit.

In each line, hold must be low from the load through edge m after T1 and high from edge m+1
on, for m = di[7:2]. sel_a and sel_b must equal di[1:0] on every edge although di changes after
the load, and a whole line's output must be within 1 uV of 0.4 V + code x 9.375 mV.

| Case | Stimulus | What it checks |
|---|---|---|
| calibration_with_loads | lines offset, loads during the search | the search as above, and that the loads are ignored |
| every_code | codes 0 to 255, one line each | hold edge, selector and output of every code |
| zero_after_full_scale | code 255, then code 0 | hold stays low through T1 while dco reads 0, and rises on the seventh edge |
| count_late, count_early | dco 5 ns after and before the falling edges, codes 4m + (m mod 4) | hold still on edge m+1 |
| load_while_holding | code 17 cut at edge 40 by 230, code 252 cut at edge 75 by 2 | hold falls on the load edge and the new code takes the line |
| reset_in_search | rst_n low 7 ns after edge 320 of the search (second pass) | reset values 1 ns later and three edges later, then a full calibration and a line |
| reset_in_line | rst_n low in a line of code 9 with hold high | the same |
| fraction_plus/minus_0p1, 0p5, 0p9 | offsets of 3.1, 3.5 and 3.9 steps, either sign | error within half a step (0.25 mV) |
| comparator_plus, comparator_minus | 1.3 steps with +1.2 mV, -2.7 steps with -1.2 mV | the two passes cancel the comparator, error within 0.25 mV |
| saturated_high, saturated_low | +20 and -20 steps | each pass ends at code 0 (or 31), runs once more and ends, four passes, cal_done rises |

The reset test holds rst_n low in two copies of channel_ctrl, one with its inputs driven and one
that sees qck, load, di, dco and decision as x while rst_n is low. It checks all 13 output bits of
both copies 1 ns after rst_n falls and four edges later, at power-up (rst_n going from x to low
before the first qck edge), in the search and in a line with hold high.

## Results

The CI run of commit bd97b13, after the track-time fix below, prints (RTL and model in Icarus):

| Figure | Value | Row |
|---|---|---|
| failures | 0 | ctrl_bench (at most 0), met |
| unknown_outputs | 0 | ctrl_reset (at most 0), met |

The run takes about 7 s of CPU time. The search cases end as expected: the fractional offsets
within 0.2 mV (0 mV at 0.5 steps), the comparator cases within 0.15 mV, and the saturated cases
after four passes with states 1 and 63.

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
c1 + c2, half a trim step low. With it the bench prints failures = 423. The failures come from
the held state against the pass codes, the calibrated error (-0.25 mV in the lines suite,
-0.45 mV at 3.1 steps) and every judged line.
