#!/usr/bin/env python3
"""Device table of sampling_network; writes the schematic named on the command line."""

import itertools
import sys

from sheet import Sheet

NFET = "nfet_g5v0d10v5"
PFET = "pfet_g5v0d10v5"

SELECT_N = (4.0, 0.5)
SELECT_P = (8.0, 0.5)
SWITCH_N = (0.84, 0.5)
SWITCH_P = (0.84, 0.5)
DUMMY_N = (round(SWITCH_N[0] / 2, 3), SWITCH_N[1])
DUMMY_P = (round(SWITCH_P[0] / 2, 3), SWITCH_P[1])
HOLD_CAP = (6.92, 6.92)

PORTS = [(net, "i") for net in ("vrn", "vrp", "hold", "hold_b", "sel_a", "sel_a_b", "sel_b", "sel_b_b")]
PORTS += [(net, "o") for net in ("in_a", "in_b", "in_c")]
PORTS += [("vdda", "io"), ("vss", "io")]

# capacitor c always takes vrn, with its selector gates tied so the path matches a and b
PATHS = [
    ("a", "sel_a", "sel_a_b"),
    ("b", "sel_b", "sel_b_b"),
    ("c", "vss", "vdda"),
]

sheet = Sheet("sampling_network", PORTS, columns=9)
numbers = itertools.count(1)


def fet(model, drain, gate, source, body, size, note):
    sheet.fet(model, f"M{next(numbers)}", drain, gate, source, body, *size, note=note)


for row, (path, pick_vrp, pick_vrn) in enumerate(PATHS):
    mid = f"mid_{path}"
    top = f"in_{path}"
    sheet.new_row()

    # selector
    fet(NFET, "vrn", pick_vrn, mid, "vss", SELECT_N,
        "selector, static while holding. Its junctions on mid set the charge split, sized for a flat pedestal")
    fet(PFET, mid, pick_vrp, "vrn", "vdda", SELECT_P, "selector pfet, 2x the nfet")
    fet(NFET, "vrp", pick_vrp, mid, "vss", SELECT_N, "vrp side, as the vrn side")
    fet(PFET, mid, pick_vrn, "vrp", "vdda", SELECT_P, "vrp side, as the vrn side")

    # sampling switch
    fet(NFET, mid, "hold_b", top, "vss", SWITCH_N, "sampling switch, 0.84 um so the dummy can be 0.42 um")
    fet(PFET, top, "hold", mid, "vdda", SWITCH_P, "sampling switch pfet, equal to the nfet")

    # dummies on the capacitor side, opposite phase
    fet(NFET, top, "hold", top, "vss", DUMMY_N, "dummy, half the switch, opposite phase")
    fet(PFET, top, "hold_b", top, "vdda", DUMMY_P, "dummy, half the pfet switch")

    sheet.mim(f"C{row + 1}", top, "vss", *HOLD_CAP, "100 fF at 2 fF/um2 plus 0.15 um edge growth")

# wire estimates
sheet.new_row()
sheet.wire("C4", "hold", "4f")
sheet.wire("C5", "hold_b", "4f")

sheet.write(sys.argv[1])
