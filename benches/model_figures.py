"""Linearity and agreement figures of the channel model."""

import numpy as np

LSB_V = 0.009375
CODES = 256


class FigureError(Exception):
    pass


def curves(outputs):
    """Outputs (V), INL by code and DNL by code from 1 (LSB), and the mean step (V), against the
    line through the outputs at codes 0 and 255.

    outputs maps each code to its line-end output in volts.
    """
    if sorted(outputs) != list(range(CODES)):
        raise FigureError(f"linearity needs every code 0 to {CODES - 1}, got {len(outputs)}")
    volts = np.array([outputs[code] for code in range(CODES)], dtype=float)
    if not np.all(np.isfinite(volts)):
        raise FigureError("an output is not a number")
    step = (volts[-1] - volts[0]) / (CODES - 1)
    if not 0.5 * LSB_V < step < 1.5 * LSB_V:
        raise FigureError(f"the mean step is {step * 1e3:.3f} mV, not near {LSB_V * 1e3} mV")
    straight = volts[0] + step * np.arange(CODES)
    inl = (volts - straight) / step
    dnl = np.diff(volts) / step - 1.0
    return volts, inl, dnl, step


def linearity(outputs):
    """Worst INL and DNL (LSB) over all codes, with their codes, and the gain and zero errors."""
    volts, inl, dnl, step = curves(outputs)
    worst_inl, worst_dnl = int(np.argmax(np.abs(inl))), int(np.argmax(np.abs(dnl)))
    return {
        "inl_lsb": float(abs(inl[worst_inl])),
        "dnl_lsb": float(abs(dnl[worst_dnl])),
        "inl_worst_code": worst_inl,
        "dnl_worst_code": worst_dnl + 1,
        "gain_error_pct": float((step / LSB_V - 1.0) * 100),
        "zero_error_mv": float((volts[0] - 0.4) * 1e3),
    }


def agreement(model, transistors):
    """Worst model-to-transistor difference (mV) over the codes both hold, and each code's."""
    if not transistors or sorted(model) != sorted(transistors):
        raise FigureError(f"codes differ: model {sorted(model)}, transistors {sorted(transistors)}")
    figures = {}
    worst = None
    for code in sorted(model):
        difference = (model[code] - transistors[code]) * 1e3
        if not np.isfinite(difference):
            raise FigureError(f"code {code}: not a number")
        figures[f"difference_{code}_mv"] = float(difference)
        if worst is None or abs(difference) > worst:
            worst = abs(difference)
    figures["error_mv"] = float(worst)
    return figures
