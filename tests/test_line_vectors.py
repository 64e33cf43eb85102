import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import line_vectors as lv  # noqa: E402


def changes(sched, prefix):
    return sorted(t for t, row in sched.events.items() if t > 0 and any(n.startswith(prefix) for n in row))


def test_count_moves_on_falling_edges_and_ramp_after_rising():
    sched, _ = lv.build([(37, False)])
    for t in changes(sched, "dco"):
        assert (t / lv.PERIOD_NS) % 1 == pytest.approx(0.5)
    for t in changes(sched, "ramp"):
        assert t % lv.PERIOD_NS == pytest.approx(lv.RAMP_DELAY_NS)


def test_count_reads_m_at_the_edge_of_the_hold():
    sched, _ = lv.build([(4 * 37 + 2, False)])
    line = sched.lines[0]
    state = {}
    for t in sorted(sched.events):
        if t > line.load_ns + (lv.ARM_EDGES + 38) * lv.PERIOD_NS:
            break
        state.update(sched.events[t])
    count = sum(state[f"dco{b}"] << b for b in range(6))
    assert count == 37
    assert line.last_hold_ns - line.load_ns == pytest.approx(2450.0)
    assert line.judge_ns - line.load_ns == pytest.approx(3450.0)


def test_load_brackets_one_rising_edge():
    sched, _ = lv.build([(9, False)])
    rises = [t for t, row in sched.events.items() if row.get("load") == 1]
    falls = [t for t, row in sched.events.items() if row.get("load") == 0 and t > 0]
    assert falls[0] - rises[0] == pytest.approx(lv.PERIOD_NS)
    assert (rises[0] + lv.PERIOD_NS / 2) == pytest.approx(sched.lines[0].load_ns)


def test_bad_code_is_refused():
    with pytest.raises(ValueError):
        lv.build([(256, False)])
