# Simulation time of the whole-channel benches

The first patterns run at tt (`signoff sim`, schematic, before commit 867a888) took about
35 minutes. It used a 1 ns print step, which ngspice
also takes as the largest time step, and the XSPICE parts (the d_cosim logic, bridges and the
stimulus source) make ngspice tighten trtol from 7 to 1 for the whole circuit. An 8 us slice of that
run's deck, run by hand in ngspice, took 3.0 min as it was, 1.5 min with a 5 ns step, and 1.0 min with xtrtol=7 as well. KLU was slower
than the default sparse solver here (more than 3 min on the same slice).

The whole-channel and levels decks now use a 5 ns step and `.option xtrtol=7`. The levels figures
at tt moved by less than 0.01 mV with the change (quarter_error_mv 0.2646 to 0.2639 mV,
kickback_mv 0.178 to 0.160 mV). Patterns then took 10 to 12.6 minutes a corner in the first whole sign-off run (commit 867a888).

## Digital pins

The whole-channel benches still took 23 to 30 minutes a corner in the CI run of commit 573aba3,
about 22 s of CPU for every microsecond simulated. An 8 us slice of the idle deck at tt, run by
hand in the run folder with sign-off's own .spiceinit, showed where the time went:

| Slice | Time points | Newton iterations | CPU time |
|---|---|---|---|
| as in commit 54968f8 | 4705 | 22481 | 172 s |
| bus ladders of 48 sections of 20 channels in place of 960 single sections | 4699 | 22414 | 123 s |
| and the die's inputs (qck, rst_n, load, di, dco) as digital nodes into the RTL | 1681 | 5118 | 18 s |

Every edge on the 17 input pins used to pass a 1 ns bridge and a kit buffer, so ngspice cut its
step at both corners of each ramp, about 57 times a microsecond from qck and dco alone. Those
pins only ever reached the RTL through a bridge, so no analog node saw them, and they are now
digital nodes from the die's stimulus straight into channel_ctrl. The controls that leave the
logic still pass kit buffers and the level shifters into the analog blocks. The mean supply
current of the slice moved by less than 0.01 uA and the comparator's enable by 0.6 ns.

The shorter ladder was not kept, because the bench must see one section of 0.03 ohm and 318 fF
for each of the 960 channels. It would have left the far end 14 uV slower 27 ns after a 37.5 mV
step (0.167 against 0.153 mV) and saved about a third of the remaining time.

With the shorter ladder as well (commit 2e97adb, schematics with the drawn trim DAC extracted),
patterns at tt took 168 s in place of about 1450 s, and levels 77 s in place of 116 s. The same
patterns deck at tt on commit 54968f8 and on commit 2e97adb (`signoff sim signoff/camstair.toml
patterns --corner tt`) gave calibration at 21.04 us in both, and
settle_error_mv 0.152 and 0.153. The search held 33 half steps before and 34 after, so every line
moved by about one half step (line_error_mv 1.03 and 1.76 mV, both on the code-0 line). The last
decision of each pass sits within a fraction of a millivolt of the comparator's trip point, and
the 0.6 ns earlier logic edges are enough to tip it.

## The sampling network's own decks

In the CI run of commit 725b8a1 the sampling network's pedestal and climb decks took 33 and 12
CPU-minutes over the five corners, more than any channel bench but trim_mismatch, and the whole
run came to 257 CPU-minutes. Both decks asked for `tran 50p 1.2u` with no maximum step, so
ngspice took the 50 ps output step as its limit and stepped 24,000 times for each of the ten
holds. The decks now give a 1 ns maximum step. The ramp's corners and the hold's edges are
breakpoints, so the steps stay short where the pedestal forms. At tt the pair of decks went from
about 9 minutes to 45 s (`signoff sim signoff/sampling_network.toml pedestal climb --corner tt`
on the tree committed as ffe7d59, extracted), with pedestal_span 1.005 mV against 1.008 and
held_move 1.0335 mV against 1.0336. In the CI run of commit bd97b13 the two decks took 3.5
CPU-minutes over the five corners.

## Operating points and the faults

The CI run of commit 673146a took 222 CPU-minutes, against 200. Most of the channel's model and
trim decks are strings of DC operating points, and every one of them fails its direct Newton
solve and falls back on gmin stepping, about 1.5 s each on the extracted amplifier and trim DAC
(2.5 s with free steering at 0.7 and 2.5 V). Neither looser tolerances, more iterations, the
level shifters replaced by ideal switches nor ideal trim currents changed that (each tried by
hand on the ss_cold sample 3 decks of that run, under sign-off's start-up file). These cuts
were kept, each giving the same figures:

| Change | Saving |
|---|---|
| loop: one operating point, the output probe's quiescent current read from the ac analysis's | 66 s a corner (1 min 58 s against 3 min 4 s at tt, same figures) |
| trim study and model decks: `.option noopiter`, so each point starts at gmin stepping | about a tenth of each string of points |
| trim study: the judged points ordered by level, so that each starts near the last | about 0.7 s a sample |
| model amplifier deck: in_a's and in_b's gains from one ac analysis, in_b 90 degrees out of phase | 4.7 s a run, gains within 0.28 ppm |
| the weight-2-on-LSB fault aimed at function_typical (patterns at tt) instead of quarter_steps (levels at five corners) | about 8 CPU-minutes |

trim_mismatch at ss_cold over 20 samples (`signoff sim signoff/camstair.toml trim_mismatch
--corner ss_cold --samples 20 -j 8`) then took 15.9 CPU-minutes, 47.8 s a sample, and printed
the same trimmed error, midway excess and held code on every seed as the CI run.

These were tried and not kept. A 10 ns maximum step in levels moved quarter_33 by 0.17 mV and
kickback by 0.15 mV (the levels deck at tt of the CI run of commit 673146a, extracted core, rerun
by hand). The comparator search at a reltol of
3e-4 instead of 1e-4 saved a quarter of its time, but moved one seed's trip point by 63 uV
(ff_cold sample 17), twice the search's resolution. Neither its period (250 instead of 400 ns)
nor its maximum step changed its time, which goes into the strobes. A transient through the 14
forced states in place of operating points took longer, and the P path had not settled to
127 uV after 3 us. A DC sweep through the states falls back on gmin stepping at every point.

The CI run of commit 8a69c52, with these cuts, took 179 CPU-minutes (28 min 4 s on 8 cores),
and every figure of its rows was the same as in the run of commit 673146a. trim_mismatch took
58 CPU-minutes (43.5 s a sample), loop 10.6 and the faults about 17.
