#!/usr/bin/env python3
"""Trim found at -40 C, judged at 100 C: the search on the model with cold forced-path figures,
then the held state's error at codes 32, 128 and 224 on the transistors, cold and hot."""

import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import trim_figures as tf  # noqa: E402
import trim_mismatch as tm  # noqa: E402

COLD_C = -40
HOT_C = 100
TEMP_LINE = re.compile(r"^\.temp\b.*$", re.MULTILINE | re.IGNORECASE)


def at_temperature(deck, celsius):
    """The deck with its temperature set after the header, which sets the corner's own."""
    header = deck.index(".include", 0)
    header_end = deck.index("\n", header) + 1
    if TEMP_LINE.search(deck[header_end:]):
        raise tf.TrimError("the deck sets its own temperature")
    return deck[:header_end] + f".temp {celsius}\n" + deck[header_end:]


def main():
    env = tm.environment()
    _, _, _, bench = tm.forced_search(env, "_cold", lambda deck: at_temperature(deck, COLD_C))
    code, half = tf.check_model(bench)
    cold, _ = tm.judged(env, code, half, "_cold", lambda deck: at_temperature(deck, COLD_C))
    hot, _ = tm.judged(env, code, half, "_hot", lambda deck: at_temperature(deck, HOT_C))
    figures = {"drift_error_mv": tf.worst_magnitude(hot), "cold_error_mv": tf.worst_magnitude(cold),
               "held_code": 2 * code + half}
    for name, cold_value, hot_value in zip(tf.LEVEL_NAMES, cold, hot):
        figures[f"cold_error_{name}_mv"] = float(cold_value)
        figures[f"hot_error_{name}_mv"] = float(hot_value)
    tf.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except tf.TrimError as error:
        print(f"trim_temperature: {error}", file=sys.stderr)
        sys.exit(1)
