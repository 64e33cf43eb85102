# Trim reference at power-up

The trim DAC's 43 long units share one poly gate, unit_gate, about 360 um2 of gate. ibias_trim now
enters only the drains of the four reference units, and an NMOS follower from vdda (MF, 2/1)
drives unit_gate from the pin, with a diode (MB, 0.42/1) as its load. The loop forces the
reference units to carry the pin's 30 nA, as the diode did, but the gate charge comes from vdda.
A 5/5 MOS capacitor on the pin (MC) compensates the loop. While rst_n is low, a mirror of the
amplifier's bias (MNB, 0.3 of its 1 uA) charges the pin through MPB1 and MPB2, a switched sink
(MKS, MK) takes that current beside the reference units, and MPS holds the mirror off once rst_n
rises. channel_ctrl then waits 3.5 us before the first step of its search
(doc/notes/first-strobe-power-up.md).

## The fault

The units' gates used to be the pin itself, a diode of four reference units, so the whole 360 um2
charged from the 30 nA alone. With every node starting at 0 V and ibias_trim rising with vdda,
patterns at tt (extracted core of commit ed3a86c, run by `signoff sim` outside CI with the benches
of commit f04b424) found the gate 469 mV below its final 0.84 V at the first strobe of the search and still 0.4 mV
below it at the fifteenth. The N pass saw no trim current, ended at code 0 and was repeated, so
cal_done came at 27.79 us, after the first load, and the search held state 21 where a second
calibration after a later reset held 32. The DAC alone, driven with the full 30 nA from 0 V,
reaches 99% of its final current 20.7 us (schematic, tt) to 26.0 us (extracted, ss_cold) after
the current starts (scratch decks of the DAC alone, not kept).

Every bench used to start from a DC operating point, in which the ideal 30 nA source already
holds the gate at its final voltage, so none could see it charge. patterns and idle now start
from 0 V (`tran ... uic`) with ibias_trim drawn from vdda and rising with it.

## What was tried

The follower alone, with 50 fF from the pin to vss for compensation and a clamp from vddd that
lifted the pin at power-up, settled within 0.5% about 3.5 us after a 100 ns supply ramp (schematic,
scratch decks). A review of that change before it was drawn found the pin's own wiring to be the
weak point. The pin is the loop's integrating node and charged from the 30 nA alone, to 1.6 to
2.2 V, so 15 fF of wiring at ss_cold already left the DAC 1.9% off its final current at the
search's second strobe, 50 fF left it without current there, and with the 5 us ramp 200 fF left
it 3.2% short at the tenth strobe (the review's own decks, schematic DAC with six dummy gates and
20 fF added on the gate line).

A precharge from the amplifier's bias while rst_n is low takes the pin near its final voltage
whatever its wiring. We first let the mirror's gate float when rst_n rose, and it drifted up for
microseconds and leaked into the pin, a 0.2% tail 3.7 us after the release (extracted DAC with the
precharge devices added by hand, scratch deck). MPS now pulls it to vdda. The precharge also
drove the reference units to about ten times their current while rst_n was low, and the summing
stage then needed about 1.5 us to recover after the release, until the sink took that current. With the
search's 1.0 us wait, the first strobe at tt saw the output 0.56 mV from where a later calibration
saw it, and the power-up search held state 33 against 32 (patterns at tt, extracted core, work
tree before commit 32cd613). With a 2.0 us wait it holds 32, as the later calibration does, and
cal_done comes 1.0 us later (the same, and the CI run of commit 32cd613). A precharge of 0.1 uA
left no such overdrive but charged 50 fF of wiring too slowly for a 100 ns supply ramp (2.3% short
at the second strobe at ss_cold, extracted DAC, scratch deck).

We first carried rst_n into the channel as an analog pin and into the logic through an
analog-to-digital bridge. At ss_hot and ss_cold (patterns, extracted core, work tree before commit
32cd613) the bridge's crossing then fell inside a time step
that the co-simulation had already passed, and ngspice printed a time-reversal error, which voids
the run. rst_n now enters the logic as a digital node, as the die's other inputs do, and leaves it
for the core through a bridge and a kit buffer, as the registered controls do.

## Figures

doc/blocks.md (section trim_dac) gives the reference's start and loop figures at every corner, from
the DAC's own configuration with 50 fF of wiring on the pin. In the CI run of commit 32cd613
(extracted core), patterns from every node at 0 V finds the units' gates within 0.12 mV of their
final value at every strobe but the first, at every corner, and idle puts the static current at
tt at 16.93 uA, against 16.71 uA in the CI run of commit 8a69c52.

## Limits

The precharge charges the pin in the microsecond of reset, but the loop still settles through the
pin. With trim_dac_start's wiring raised from 50 to 100 fF (a copy of its extracted decks of
commit 32cd613, run by hand),
the current is 2.3% off at the second strobe at ss_hot and within 0.44% at the third. With 200 fF
the precharge cannot charge the pin within the reset at ss_cold, and the DAC still has no current
at the third strobe. The die's source must therefore sit at the channel, and it must drive the
pin to 1.59 V (ff_hot) to 2.17 V (ss_cold) from vdda, which leaves about 0.97 V for it at 3.135 V. The reference units' drains now sit at
that voltage rather than at their gates, which lowers the full-scale current by 0.6 to 0.75%.

A second calibration after a later reset, which patterns now runs, holds the same state as the
search from power-up at four corners (CI run of commit 32cd613, extracted core). At ss_cold it holds 31 against 33, with the reference
settled at every strobe. The amplifier is the cause: the P path carries no current from power-up
until its forced pass begins, and that pass's first strobe sees the output 6.18 mV from where the
later search sees it. A trial with 2 us of settling before the P pass as well (a copy of the RTL,
patterns at ss_cold and tt run by hand on the extracted core) took that to 0.01 mV and left 32
against 31, from the N pass's first strobe, 0.41 mV apart. Both first strobes test
mid-scale, where a channel without mismatch sits within a millivolt of the comparator's trip point.
With the compensation capacitors at 0.51 pF (doc/notes/phase-margin-mid-range.md) both searches
held 32 at every corner, ss_cold included (CI run of commit 418b94a). The first strobes were not
read then; read later with rst_n at 5.75 us, the P pass's was still 6.82 mV off at ss_cold, and
the waits of doc/notes/first-strobe-power-up.md now settle both passes.
