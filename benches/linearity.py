#!/usr/bin/env python3
"""INL and DNL of the channel model over every code, on block figures of this corner."""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import model_figures as mf  # noqa: E402
import parameters  # noqa: E402
import run  # noqa: E402
import trim_figures as tf  # noqa: E402
import trim_mismatch as tm  # noqa: E402


def main():
    env = tm.environment()
    files, figures = parameters.measure(env)
    outputs, bench = run.run_lines(env["SIGNOFF_DIR"], list(range(mf.CODES)), files)
    figures.update(mf.linearity(outputs))
    figures["held_state"] = int(tf.need(bench, "held_state"))
    tf.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (tf.TrimError, mf.FigureError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        sys.exit(1)
