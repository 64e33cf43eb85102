#!/usr/bin/env python3
"""Digital stimulus of the die around one channel, as an XSPICE d_source vector file."""

import argparse
import sys
from dataclasses import dataclass, field

PERIOD_NS = 35.0
ARM_EDGES = 6
RAMP_DELAY_NS = 8.0
CAL_INDEX = 32
RESET_RELEASE_NS = 5750.0
RESET_LOW_NS = 1000.0
RECALIBRATION_NS = 19500.0
LINE_CYCLES = 100
EXTRA_CYCLES = 57

# column order of the file, kept in step with the decks
COLUMNS = (["qck", "rst_n", "load"] + [f"di{b}" for b in range(7, -1, -1)]
           + [f"dco{b}" for b in range(5, -1, -1)] + [f"ramp{b}" for b in range(5, -1, -1)])

LEVEL_COLUMNS = (["hold", "sel_a", "sel_b", "cal_en", "strobe", "swap"]
                 + [f"trim{b}" for b in range(4, -1, -1)] + ["half"]
                 + [f"ramp{b}" for b in range(5, -1, -1)])
LEVEL_STEPS = (8, 32, 56)
LEVEL_TRIM = 16
LEVEL_SETTLE_CYCLES = 15
LEVEL_JUMP_CYCLES = 45
KICK_INDEX = 32

# one code in every eighth of the range, each after a distant one
SPAN_CODES = (241, 18, 207, 51, 172, 85, 140, 113)

PROGRAMS = {
    "patterns": [(0, False), (255, True), (0, True), (255, True), (126, False), (127, False),
                 (128, False), (129, False)],
    "idle": [(128, False)],
}
# programs that pull rst_n low after their lines and calibrate a second time
RECALIBRATE = {"patterns"}


@dataclass
class Line:
    code: int
    load_ns: float
    length_cycles: int

    @property
    def last_hold_ns(self):
        return self.load_ns + (ARM_EDGES + 64) * PERIOD_NS

    @property
    def judge_ns(self):
        return self.last_hold_ns + 1000.0

    @property
    def end_ns(self):
        return self.load_ns + self.length_cycles * PERIOD_NS


@dataclass
class Schedule:
    first_load_cycle: int
    lines: list = field(default_factory=list)
    events: dict = field(default_factory=dict)
    releases: list = field(default_factory=list)

    def set(self, time_ns, name, value):
        self.events.setdefault(round(time_ns, 3), {})[name] = int(value)


def build(program, first_load_cycle=720, qck_skew_ns=0.0, stop_ns=None, recalibrate=False):
    """Lines of (code, extended) from a qck rising edge onwards; qck_skew_ns moves qck alone.

    With recalibrate, rst_n falls a quarter period after the last line and rises again
    RESET_LOW_NS later, with the buses back at the code-128 level, and the run ends
    RECALIBRATION_NS after that release."""
    sched = Schedule(first_load_cycle)
    cycle = first_load_cycle
    for code, extended in program:
        if not 0 <= code <= 255:
            raise ValueError(f"code {code} out of range")
        length = LINE_CYCLES + (EXTRA_CYCLES if extended else 0)
        sched.lines.append(Line(code, cycle * PERIOD_NS, length))
        cycle += length
    end_ns = cycle * PERIOD_NS + 100.0

    for name in COLUMNS:
        sched.set(0.0, name, 0)
    for bit in range(6):
        sched.set(0.0, f"ramp{bit}", (CAL_INDEX >> bit) & 1)
    sched.set(RESET_RELEASE_NS, "rst_n", 1)
    sched.releases.append(RESET_RELEASE_NS)

    if recalibrate:
        low_ns = cycle * PERIOD_NS + PERIOD_NS / 4
        sched.set(low_ns, "rst_n", 0)
        for bit in range(6):
            sched.set(low_ns, f"ramp{bit}", (CAL_INDEX >> bit) & 1)
        sched.set(low_ns + RESET_LOW_NS, "rst_n", 1)
        sched.releases.append(low_ns + RESET_LOW_NS)
        end_ns = low_ns + RESET_LOW_NS + RECALIBRATION_NS
    if stop_ns is not None:
        end_ns = stop_ns

    edge = 1
    while edge * PERIOD_NS < end_ns:
        sched.set(edge * PERIOD_NS + qck_skew_ns, "qck", 1)
        sched.set(edge * PERIOD_NS + PERIOD_NS / 2 + qck_skew_ns, "qck", 0)
        edge += 1

    half = PERIOD_NS / 2
    for line in sched.lines:
        t0 = line.load_ns
        sched.set(t0 - half, "load", 1)
        sched.set(t0 + half, "load", 0)
        for bit in range(8):
            sched.set(t0 - half, f"di{bit}", (line.code >> bit) & 1)
        for bit in range(6):
            sched.set(t0 + RAMP_DELAY_NS, f"ramp{bit}", 0)
        for k in range(1, 64):
            t_edge = t0 + (ARM_EDGES + k) * PERIOD_NS
            for bit in range(6):
                sched.set(t_edge + RAMP_DELAY_NS, f"ramp{bit}", (k >> bit) & 1)
        for k in range(1, 65):
            t_fall = t0 + (ARM_EDGES + k) * PERIOD_NS + half
            for bit in range(6):
                sched.set(t_fall, f"dco{bit}", (k % 64 >> bit) & 1)
    return sched, end_ns


@dataclass
class LevelLine:
    kind: str
    code: int
    hold_ns: float
    line_end_ns: float = None

    @property
    def judge_ns(self):
        # whole lines are judged where the logic's lines are, 1 us after the last possible hold
        if self.line_end_ns is not None:
            return self.line_end_ns
        return self.hold_ns + 1000.0


class CoreSchedule(Schedule):
    """Stimulus of the analog-core benches: controls low, the trim at LEVEL_TRIM."""

    def __init__(self):
        super().__init__(0)
        for name in LEVEL_COLUMNS:
            self.set(0.0, name, 0)
        for bit in range(5):
            self.set(0.0, f"trim{bit}", (LEVEL_TRIM >> bit) & 1)

    def ramp(self, time_ns, index):
        for bit in range(6):
            self.set(time_ns, f"ramp{bit}", (index >> bit) & 1)


def build_levels(start_ns=2000.0):
    """Analog-core lines for the quarter steps at each of LEVEL_STEPS, then the kickback pair.

    A quarter-step line tracks Vr(n-2) long enough to settle (longer for the first line at a
    new level, where the output slews from the last one), steps to Vr(n-1) and Vr(n),
    and holds 27 ns after the last bus step; the buses then climb on. The kickback pair holds
    code 128 once after a full ramp from Vr(0) and once on buses that never move."""
    sched = CoreSchedule()
    ramp = sched.ramp

    def climb(from_ns, index, until_ns):
        while from_ns < until_ns and index < 63:
            index += 1
            ramp(from_ns, index)
            from_ns += PERIOD_NS

    lines = []
    t0 = start_ns
    for n in LEVEL_STEPS:
        for quarter in range(4):
            sched.set(t0, "hold", 0)
            sched.set(t0, "sel_a", quarter >> 1)
            sched.set(t0, "sel_b", quarter & 1)
            ramp(t0 + RAMP_DELAY_NS, n - 2)
            settle = LEVEL_JUMP_CYCLES if quarter == 0 else LEVEL_SETTLE_CYCLES
            edge = t0 + settle * PERIOD_NS
            ramp(edge + RAMP_DELAY_NS, n - 1)
            ramp(edge + PERIOD_NS + RAMP_DELAY_NS, n)
            hold_ns = edge + 2 * PERIOD_NS
            sched.set(hold_ns, "hold", 1)
            line = LevelLine("quarter", 4 * n + quarter, hold_ns)
            climb(hold_ns + RAMP_DELAY_NS, n, line.judge_ns)
            lines.append(line)
            t0 = line.judge_ns + 2 * PERIOD_NS

    for kind in ("rising", "static"):
        sched.set(t0, "hold", 0)
        sched.set(t0, "sel_a", 0)
        sched.set(t0, "sel_b", 0)
        ramp(t0 + RAMP_DELAY_NS, 0 if kind == "rising" else KICK_INDEX)
        edge = t0 + ARM_EDGES * PERIOD_NS
        if kind == "rising":
            for k in range(1, KICK_INDEX + 1):
                ramp(edge + k * PERIOD_NS + RAMP_DELAY_NS, k)
        hold_ns = edge + (KICK_INDEX + 1) * PERIOD_NS
        sched.set(hold_ns, "hold", 1)
        line = LevelLine(kind, 4 * KICK_INDEX, hold_ns)
        if kind == "rising":
            climb(hold_ns + RAMP_DELAY_NS, KICK_INDEX, line.judge_ns)
        lines.append(line)
        t0 = line.judge_ns + 2 * PERIOD_NS

    sched.lines = lines
    return sched, t0


def build_span(start_ns=2000.0, codes=(4 * KICK_INDEX,) + SPAN_CODES):
    """Analog-core whole lines as the logic runs them (T1 at Vr(0), one bus step a period, the
    hold on edge m+1, judged 1 us after edge 64). The first line is the reference, and the span
    codes follow it, so that every span line starts with the output at a distant level."""
    sched = CoreSchedule()
    ramp = sched.ramp

    lines = []
    t0 = start_ns
    for code in codes:
        sched.set(t0, "hold", 0)
        sched.set(t0, "sel_a", (code >> 1) & 1)
        sched.set(t0, "sel_b", code & 1)
        ramp(t0 + RAMP_DELAY_NS, 0)
        edge = t0 + ARM_EDGES * PERIOD_NS
        steps = code >> 2
        for k in range(1, steps + 1):
            ramp(edge + k * PERIOD_NS + RAMP_DELAY_NS, k)
        hold_ns = edge + (steps + 1) * PERIOD_NS
        sched.set(hold_ns, "hold", 1)
        last_hold_ns = edge + 64 * PERIOD_NS
        line = LevelLine("reference" if not lines else "span", code, hold_ns, last_hold_ns + 1000.0)
        index, when = steps, hold_ns + RAMP_DELAY_NS
        while when < line.judge_ns and index < 63:
            index += 1
            ramp(when, index)
            when += PERIOD_NS
        lines.append(line)
        t0 = line.judge_ns + 2 * PERIOD_NS
    sched.lines = lines
    return sched, t0


def render(sched, columns=COLUMNS):
    state = {}
    rows = ["* generated by benches/line_vectors.py; columns: " + " ".join(columns)]
    for time_ns in sorted(sched.events):
        state.update(sched.events[time_ns])
        bits = " ".join(f"{state[name]}s" for name in columns)
        rows.append(f"{time_ns * 1e-9:.6e} {bits}")
    return "\n".join(rows) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("program", choices=sorted(PROGRAMS) + ["levels", "span"])
    parser.add_argument("output")
    parser.add_argument("--qck-skew-ns", type=float, default=0.0)
    parser.add_argument("--stop-ns", type=float)
    parser.add_argument("--times", action="store_true", help="print each line's load, judge and end time")
    args = parser.parse_args(argv)

    if args.program in ("levels", "span"):
        sched, end_ns = build_levels() if args.program == "levels" else build_span()
        text = render(sched, LEVEL_COLUMNS)
    else:
        sched, end_ns = build(PROGRAMS[args.program], qck_skew_ns=args.qck_skew_ns, stop_ns=args.stop_ns,
                              recalibrate=args.program in RECALIBRATE)
        text = render(sched)
    with open(args.output, "w") as handle:
        handle.write(text)
    if args.times:
        for index, line in enumerate(sched.lines):
            print(f"line {index} code {line.code} judge {line.judge_ns:.1f}")
        print(f"stop {end_ns:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
