Design review
=============

The plan was read before any design work by reviewers who had no part in it, with only the
specification and the plan in hand. They worked concrete cases through it by reading and
arithmetic and reported only faults they could show. A second reading of the plan later added
three cases (S1 to S3), each checked here against the circuit or logic as built. A review of the
first landing, which ran the circuit with mismatch and held-out lines, added R13 to R18, and the
runs at crossed corners and of the drawn core added R19 to R21. A review of the drawn core and
its trim study added R22 to R31, with R28 to R30 from a reader of the split-path change. R24,
R26 and R31 belong to the redrawing of the core and are not in the table yet. The table keeps
each finding with the test or run that covers it. Where that test belongs to a part that is not
built yet, the row says so and the part stands in ``signoff/pending``.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Codes 0 to 3 held during T1: the count still reads 0 there, so the match fired on the
       first edge after the load while the buses were falling from 2.8 V.
     - serious
     - The load is taken on a rising edge, T1 is six qck periods, and the match is armed from the
       first rising edge after T1.
     - patterns, H-stripe code 0 after 255 at every corner (line 2, 0.33 mV at tt in the first
       whole sign-off run). The ctrl bench case code_0_after_255 runs qck through T1 and checks
       that the hold comes on the seventh edge (doc/notes/ctrl-bench.md).
   * - R2
     - The count changed on the edge that registered the match, so a hold could come one step early.
     - serious
     - The count moves on falling edges and the match is registered on rising edges.
     - ``make skew`` runs patterns at tt with qck 3 ns early and 3 ns late against the count and the
       ramp (results below). The ctrl bench cases count_late and count_early move dco 5 ns either
       way and check every code's hold edge.
   * - R3
     - Total gm halved at codes 32 and 224, so a trim set at code 128 did not carry over.
     - serious
     - The idle polarity's tail current is steered into the active one, and the N-to-P offset
       difference is budgeted at 3 sigma with sigma at most 0.9 mV.
     - loop prints total gm at 0.7, 1.6 and 2.5 V at every corner (11.5, 13.7 and 11.3 uS at tt).
       The steering holds gm within +-10 to 14% (doc/blocks.md), short of +-10%. The estimated
       N-to-P offset sigma is about 7 mV, far over 0.9 mV, and stands in signoff/pending.
       trim_mismatch prints the error at 0.7, 1.6 and 2.5 V for 20 seeds at four corners.
   * - R4
     - The idle bench averaged the current of a search still in progress.
     - moderate
     - idle runs through cal_done and one line of code 128, and prints nothing unless cal_done is
       high and the comparator is off.
     - idle (its measurement refuses a window with cal_done low or cal_en high).
   * - R5
     - Both passes truncated, so the mean was biased low by up to a step.
     - moderate
     - Superseded by S2: the search runs with the half-step cell off and holds
       (c1 + c2 + 1) / 2, the half-step cell holding the half.
     - The ctrl bench's fraction cases (0.1, 0.5 and 0.9 of a step, both signs) end within half a
       step, and its comparator cases within 0.15 mV (0 failures in the CI run of commit
       bd97b13).
   * - R6
     - The amplifier could not follow the 1.07 V/us ramp.
     - serious
     - Slew at least 1.6 V/us with one pair polarity conducting.
     - patterns settle_error_mv at every corner (0.24 mV at worst), with hold_lag_mv printed beside
       it (107 mV at tt). The amplifier slews 1.21 V/us at ss_cold, short of 1.6 V/us, and the
       settling row still holds there (0.11 mV).
   * - R7
     - The output catching up after the hold kicked the held capacitors through the pairs' gates.
     - serious
     - Source followers between each capacitor and the pairs, with equal followers on the feedback.
     - levels kickback_mv (own row kickback, 0.5 mV): met at four corners, 0.92 mV at ss_hot in the
       CI run of commit 573aba3 (1.28 mV before the follower sinks were shortened), so the row
       stands in signoff/pending (doc/notes/kickback-hot.md, doc/notes/kick-lower-third.md). The H-stripe lines of
       patterns hold at every corner.
   * - R8
     - The trim step tracked absolute temperature, so step and range could not both hold.
     - moderate
     - Superseded by S3: the trim DAC runs from a temperature-independent current, so its step no
       longer tracks temperature. A pass that ends at either end of the range is repeated once.
     - Each cell's step at every corner comes with trim_mismatch and the model.
   * - R9
     - rst_n released while vdda still ramped, so the search ran with a dead amplifier.
     - moderate
     - rst_n is released 1 us after both supplies are good, and calibration_time counts from the
       start of the supply ramp.
     - patterns converge_us at every corner (21.04 us).
   * - R10
     - The after-trim budget added to 7.6 mV, not 4.9 mV.
     - serious
     - Every search step tracks, holds and strobes 1.0 us after its hold, and the budget is rebuilt
       at 3 sigma (5.2 mV of 6 mV).
     - trim_mismatch at 20 seeds and four corners, with both pass codes and the held state.
   * - R11
     - Phase margin with the three-pi column needed more output current.
     - moderate
     - Output quiescent current near 5 uA, crossover near 1 MHz.
     - loop prints phase margin (51.8 to 62.5 deg), crossover (1.85 to 2.04 MHz) and output
       quiescent current (1.87 to 3.79 uA, 2.86 uA at tt) at every corner (doc/blocks.md), and
       idle gives 14.8 uA at tt. The quiescent current is below the 5 uA of the fix, and the
       margin still holds.
   * - R12
     - CI time with calibration in every whole-channel bench.
     - moderate
     - Settling is taken from patterns, levels runs the analog core, faults aim at short benches.
     - The per-bench CPU times of the first whole sign-off run, in the README.
   * - S1
     - The comparator's 3.3 V decision drove a 1.8 V thin-oxide gate directly.
     - serious
     - The comparator ends in a buffer of g5v0d10v5 devices supplied from vddd, and drives its
       output low while cal_en is low.
     - patterns decision_high_pct (own row decision_level, at most 103% of vddd, held for 2 ns):
       100.08% at worst (doc/notes/decision-level.md). The comparator deck gives a high level of
       exactly vddd at every corner (doc/blocks.md).
   * - S2
     - With the half-step cell on during the search, a target of 16.2 steps ended at 15.0, so the
       error ran 0.5 to 1.5 steps, always low.
     - serious
     - The search runs with the half-step cell off, and (c1 + c2 + 1) / 2 is held, the half-step
       cell holding the half, so the residual lies within half a step.
     - channel_ctrl searches with the half-step cell off and holds (c1 + c2 + 1) / 2. At tt the
       patterns run holds 31 half steps (code 15 with the half-step cell on) in the CI run of
       commit bd97b13. The ctrl bench's fraction cases of both signs end within half a step in
       the same run (doc/notes/ctrl-bench.md).
   * - S3
     - A PTAT trim current over a temperature-independent gm made the correction grow with absolute
       temperature: 5 mV trimmed at -40 C became 6.4 mV at 27 C.
     - serious
     - The trim DAC takes its own temperature-independent reference current (port ibias_trim).
     - The trim_dac deck gives a 3.741 to 3.769 nA unit from -40 to 100 C, and the amplifier's trim
       sensitivity at 1.6 V stays within 0.143 to 0.158 mV/nA over the corners (doc/blocks.md), so
       a code corrects nearly the same offset at every temperature. The own row trim_temperature
       runs the search on -40 C block figures and judges the held state at 100 C (model, at
       most 6 mV): 1.33 mV at tt, 0.97 mV at ss and 1.78 mV at ff (CI run of commit bd97b13).
   * - R13
     - N-to-P offset difference: the trim is found at 1.6 V, so the change of offset between
       levels is left at codes 32 and 224 (about 5 mV sigma of N-to-P difference against 0.9 mV
       budgeted).
     - serious
     - Not fixed yet. The recorded attempts at the input stage (doc/notes/input-stage-matching.md
       and doc/notes/amp-input-stage.md) traded matching against kickback. The next steps are a
       steering crossover held at 1.6 V at every corner, so each residual is half the N-to-P
       difference, and more N-path area behind a stiffer buffer.
     - trim_mismatch, 20 seeds at each of ss_hot, ss_cold, ff_hot and ff_cold in the CI run of
       commit 573aba3: 2, 2, 2 and 3 seeds over 6 mV, 12.80 mV at worst (ff_cold). trimmed_error
       stands in signoff/pending.
   * - R14
     - Trim sensitivity differs by level (0.146 mV/nA at 1.6 V against 0.174 and 0.177 at 0.7 and
       2.5 V), so a correction set at code 128 is about 20% large at the ends.
     - serious
     - Not fixed yet; part of the input-stage redesign.
     - trim_mismatch measures each trim cell at 0.7, 1.6 and 2.5 V on the same instances, so the
       study carries it. amp_match prints the spread.
   * - R15
     - Trim range and monotonicity: the offset at code 128 reached 12.2 mV against the range.
     - moderate
     - The trim range was half what the block notes said (a code step is about 0.53 mV, not
       1.07 mV). The DAC now mirrors a 7.5 nA unit from four reference units, which doubles the
       range to about 17 mV either way with a step of 0.55 to 0.78 mV.
     - trim_mismatch at ss_hot on commit 7f30c0d: held codes 13 to 41 of 0 to 63, none at an end.
       One seed of 20 is not monotonic at the midscale carry (seed 17, 0.05 mV short), and the
       extracted DAC reverses at one seed of 30 (doc/notes/trim-monotonic-mismatch.md); both stand
       in signoff/pending.
   * - R16
     - Lines held in the lower third while the output is still far away end 2 to 4 mV high.
     - serious
     - Cause found: the NMOS followers' sinks, near the edge of saturation there, carry about
       46 fF of drain charge, so the follower source is still 8.5 mV short at the hold and pulls
       the held node up as it settles (doc/notes/kick-lower-third.md). The sinks are now 0.5/4
       instead of 2/16 (same current, a sixteenth of the charge). At 0.7 to 0.9 V the falling
       P-pair tails still drag the nearly-off followers. A third attempt doubled every
       follower's current (sources and sinks by mult, the feedback followers with them), which
       meets the row at every corner on the schematic sampling network (0.81 to 1.44 mV) for
       1.9 uA more static current.
     - span, a new bench with one whole line in every eighth of the range after a distant code,
       judged at the line end by the own row level_span at 2 mV against a code-128 line: 1.53 mV
       at tt and 3.10 mV at ff_cold in the CI run of commit 573aba3 (3.59 mV at tt before the
       change). With the drawn sampling network the held nodes follow the climbing buses
       (held_climb), and the row misses at ff_hot; it stands in signoff/pending.
   * - R17
     - Phase margin left for extraction: 51.8 deg at ff_cold on the schematic.
     - moderate
     - The doubled follower currents of R16 move the follower poles up, and the schematic reaches
       55.4 deg at ff_cold. On the extracted core the drawn output stage first raised the
       quiescent current over the static row, and the feed cut that restores it leaves 50.5 deg
       at ff_cold (doc/notes/amp-drawn-quiescent.md).
     - loop at every corner, extracted core. The replicas' drawing stands in signoff/pending
       (amp_replica_drawing).
   * - R18
     - CI time on a 2-core machine.
     - moderate
     - The span lines have a bench of their own, so the planted quarter-step fault reruns only the
       shorter levels deck, and the loop bench takes its gm copies in the same ac sweep. The
       die's inputs now reach channel_ctrl's RTL as digital nodes, so the whole-channel benches
       no longer step through every qck and dco edge (patterns at tt in about 4 minutes instead
       of 24, doc/notes/simulation-time.md).
     - The CI run of commit 7a526d5 took 168 CPU-minutes (25 minutes on 8 cores), 63 of them
       in trim_mismatch. With the model, ctrl and flow benches the run of commit bd97b13 took
       217 (34 minutes), on a machine that ran patterns 1.5 times slower, so the row stands in
       signoff/pending (ci_cpu_time). The sampling network's own decks were cut from 45 to 5
       CPU-minutes by a maximum step. The per-bench times are in the README.
   * - R19
     - Crossed corners: the locked corners move process, both supplies, temperature and the
       passives together, so a block could fail at a combination that none of them holds.
     - moderate
     - Every block's shortest deck at eight crossings (split supplies, fast and hot at low
       supply, slow and cold at high supply, the skewed sf and fs processes, passives against
       transistors), outside CI by ``make crossed``. Nothing stops working. The level shifter,
       trim DAC, comparator and the T-switch sampling network meet every target (the earlier
       sampling network missed its pedestal at six crossings). The amplifier's slew when cold,
       its loop gain at sf_hot_split, its gm spread and the kick case miss block targets, all but
       the loop gain at locked corners too; each stands in signoff/pending.
     - doc/notes/crossed-corners.md, ``make crossed`` on commit 6cdc562.
   * - R20
     - The drawn amplifier couples its held inputs to nodes that move after the hold: 5.7 fF from
       in_a to fb, 4.1 fF from in_b to out, 3.8 and 3.4 fF to the summing nodes gn and gp, and
       8 fF to the inputs' own follower sources. In the channel the held code-128 level moved
       8.7 mV after a climbing ramp (levels, tt).
     - serious
     - The followers now stand in two rows at the bottom of the block, and each held input runs
       on its own metal3 line between vss lines over a vss plane. Each input's coupling to
       moving nets fell from 10 to 16 fF to under 0.06 fF, and the channel benches simulate the
       drawn amplifier. The follower sources still couple 9 to 49 fF each to moving nets, which
       keeps the kick at about 2 mV.
     - hold_move, a row of signoff/interpolating_amp.toml (0.02 mV at worst, extracted), and
       levels on the extracted core (doc/notes/amp-layout-held-inputs.md). The follower routes
       stand in signoff/pending (amp_follower_routing).
   * - R21
     - The pedestal of the drawn sampling network bows in mid-range, and its row read only 0.4
       and 2.8 V, so it passed while the pedestal changed by more than 0.8 mV between 0.4 and
       1.6 V.
     - moderate
     - The pedestal_span bench now reads 0.4, 1.2, 1.6, 2.0 and 2.8 V on both codes. The drawn
       T-switch then misses (1.01 mV at tt); the cause of the bow is not found yet.
     - signoff/sampling_network.toml, row pedestal_span. It stands in signoff/pending.
   * - R22
     - The search ran at 1.6 V on the free split, 44% N at ss_hot and 91% at ff_cold, so an exact
       trim left (1 - s) d at code 32 and s d at code 224, d being the N-to-P offset difference
       (sigma 6.8 to 8.1 mV on the drawn amplifier, commit 430f81e).
     - serious
     - Split-path calibration: the first pass runs with the tail forced into the N pairs, the
       second, with the comparator inputs exchanged, into the P pairs, so the mean lands near
       midway at every corner. The worst trimmed error fell from 14.28 to 9.34 mV (CI run of
       commit 673146a). 4 or 5 seeds a corner still miss 6 mV, and on 3 or 4 of them half of d
       is itself over 6 mV, so d must shrink.
     - trim_mismatch, rows trimmed_error and trim_midway (doc/notes/split-path-calibration.md).
       Both stand in signoff/pending.
   * - R23
     - vmid, from four 0.42/20 PMOS diodes in subthreshold on 0.1 pF, was 0.59 V at the release of
       rst_n and 1.03 V at 21 us at ss_cold (final 1.57 V), so the search ran on a split that
       lines never see.
     - serious
     - The search no longer depends on vmid (R22), and vmid comes from two of those diodes, each
       at half the supply and above threshold (0.11 to 0.26 uA), routed over a vss plane. It is
       0.04 to 3.59 mV from its final value at the release of rst_n and at cal_done (CI run of
       commit 673146a).
     - patterns, row vmid_settle (vmid at the release of rst_n and at cal_done against its final
       value), with the largest move during the search printed as vmid_calibration_swing_mv.
   * - R25
     - The planted faults did not follow the specification's mix: one circuit fault, a model
       fault that was a layout patch the amplifier's LVS would catch, and a trim DAC fault written
       as a commented override.
     - moderate
     - Five faults: the weight-2 selector on the LSB (circuit, function_typical); the tails of the
       weight-1 N pairs at 1.5 units in the amplifier's schematic and drawing alike (circuit, the
       model's dnl at every corner); an in_a unit gated by in_b's follower in the drawing (layout,
       LVS of the amplifier); a pair of the trim DAC's table typed b2 for b3 (layout, LVS of the
       trim DAC); the held trim without its half step (logic, ctrl_bench).
     - The faults check of signoff run on signoff/camstair.toml, signoff/interpolating_amp.toml
       and signoff/trim_dac.toml.
   * - R27
     - CI took 217 CPU-minutes in the run of commit bd97b13, 81 of them in trim_mismatch.
     - moderate
     - trim_mismatch runs 14 operating points a sample with the paths forced and 6 with free
       steering at the held and reset trims, instead of 24, with KLU. The layout fault that reran
       linearity at every corner is now caught by the amplifier's LVS, but the new circuit fault
       reruns linearity instead, and the CI run of commit 673146a took 222 CPU-minutes. The loop
       bench now solves one operating point, the trim and model decks start at gmin stepping,
       and the weight-2 fault is caught by patterns at tt, and the CI run of commit 8a69c52 took
       179 CPU-minutes with the same figures.
     - The per-bench times of the CI run in the README.
   * - R28
     - The codes average trim currents, so unequal trim gains of the forced paths and the idle
       path's keep-warm put the end error near 0.6 d and leave part of the comparator offset.
     - serious
     - The idle path's keep-warm is switched off during a forced pass. The gains are measured
       and printed (path_gain_ratio), not yet equal: 0.97 to 1.23 over the corners without
       mismatch on the extracted blocks (linearity, CI run of commit 673146a), because the N pairs run in moderate inversion and the P path loses a quarter of
       its gain in the NMOS followers' body effect. The landing moves by about (r - 1) d / 4.
     - trim_mismatch, row trim_midway, which stands in signoff/pending with the sweep that shows
       the way to equal gains (doc/notes/split-path-calibration.md).
   * - R29
     - Forcing the steering through MSR's gate would discharge vmid, which then takes 0.1 to 10 ms
       to recover.
     - moderate
     - The forcing switches sit on the steering pair's drains and on the keep-warm sources, and
       free steering follows cal_en low, which the level shifters give at power-up.
     - ctrl, whose testbench checks force_n and force_p on every edge of the search, after
       cal_done and after rst_n in the middle of a search; patterns, row vmid_settle.
   * - R30
     - The free-steering corrections at 1.6 V are about 19% stronger than either forced path's,
       so a search on forced offsets with free corrections lands off.
     - moderate
     - The trim study and the model's parameter decks take the offset and every trim cell in both
       forced states at 1.6 V, and the model has force_n and force_p inputs. patterns prints the
       trim it held (held_trim_code) and linearity the trim the model holds on the same corner's
       figures (held_state).
     - patterns and linearity at every corner: the transistors hold 31 or 32 and the model 32, or
       34 at ff_hot (signoff/pending, held_trim_agreement).
   * - R32
     - The DAC's gates charged from 30 nA alone, so the power-up search saw no trim current.
     - serious
     - A vdda follower drives them, with a precharge during reset and a wait before the search (R35).
     - Rows trim_reference_settle, trim_recalibration, reference_start, reference_margin.
   * - R33
     - The README gave 30 uW, the missed stretch figure, and the line-end figures without the ladder
       load they assume.
     - minor
     - README and datasheet give 16.9 uA at 3.3 V and the 318 fF a channel.
     - signoff/pending, bus_load.
   * - R34
     - Phase margin 48.9 deg at ff, -40 C, vdda 3.135 V, 1.45 V, between the three levels read.
     - moderate
     - Compensation capacitors 0.51 pF; loop reads every 25 mV from 1.2 to 2.0 V.
     - phase_margin, phase_margin_low_supply.
   * - R35
     - Released at 5.75 us, each pass's first strobe at ss_cold read 7 mV off: precharge
       overdrive, slow PMOS bias start, idle P path.
     - serious
     - Precharge sink; waits of 3.5 us and 1.4 us.
     - first_strobe; ctrl.

Runs for R2
-----------

``make skew`` on the schematics of commit 867a888, patterns at tt. A hold one step early would
show as an error near 37.5 mV on every line with m of 1 or more.

.. list-table::
   :header-rows: 1

   * - qck against count and ramp
     - line_error_mv
     - H-bar lines 126 to 129 (mV)
     - converge_us
   * - 3 ns early
     - 2.38
     - 0.15, 0.22, 0.35, 0.45
     - 21.03
   * - 3 ns late
     - 2.25
     - 0.49, 0.54, 0.70, 0.80
     - 21.04

Both pass, and in both the worst line is the first after calibration (code 0), as without skew.

The one suggestion not taken was a 6-bit trim DAC. The specification names a 5-bit binary DAC, so
a half-step cell holds the mean instead.
