#!/usr/bin/env python3
"""Device table of trim_dac; writes the schematic named on the command line."""

import sys

from sheet import Sheet

UNIT_W, UNIT_L = 0.42, 20
SWITCH = (2, 0.5)
DRIVER_P = (0.84, 0.5)
DRIVER_N = (0.42, 0.5)

PORTS = [(net, "i") for net in ("trim4", "trim3", "trim2", "trim1", "trim0", "half")]
PORTS += [(net, "io") for net in ("outp", "outn", "ibias_trim", "vddd", "vss")]

sheet = Sheet("trim_dac", PORTS)


def n(name, drain, gate, source, size, note=None):
    sheet.fet("nfet_g5v0d10v5", name, drain, gate, source, "vss", *size, note=note)


def p(name, drain, gate, source, size, note=None):
    sheet.fet("pfet_g5v0d10v5", name, drain, gate, source, "vddd", *size, note=note)


# reference diode, 30 nA in
for k in range(8):
    n(f"MREF{k}", "ibias_trim", "ibias_trim", "vss", (UNIT_W, UNIT_L),
      "reference unit, an eighth of 30 nA")

# binary cells
for bit in range(5):
    sheet.new_row()
    for k in range(2 ** bit):
        n(f"MU{bit}_{k}", f"cell{bit}", "ibias_trim", "vss", (UNIT_W, UNIT_L),
          f"bit {bit} unit, 3.75 nA, longest L the models bin")
    n(f"MSP{bit}", "outp", f"trim{bit}", f"cell{bit}", SWITCH,
      "switch to outp, also cascodes the sink")
    n(f"MSN{bit}", "outn", f"trim{bit}_b", f"cell{bit}", SWITCH, "switch to outn, same as outp side")
    p(f"MIP{bit}", f"trim{bit}_b", f"trim{bit}", "vddd", DRIVER_P, "complement driver, 2x for equal edges")
    n(f"MIN{bit}", f"trim{bit}_b", f"trim{bit}", "vss", DRIVER_N, "complement driver, minimum")

# half cell, two stacked units
sheet.new_row()
n("MH0", "half_mid", "ibias_trim", "vss", (UNIT_W, UNIT_L), "half cell, stacked units")
n("MH1", "cellh", "ibias_trim", "half_mid", (UNIT_W, UNIT_L), "second of the stack, half a unit")
n("MSPH", "outp", "half", "cellh", SWITCH, "switch to outp, as the binary cells")
n("MSNH", "outn", "half_b", "cellh", SWITCH, "switch to outn, as the binary cells")
p("MIPH", "half_b", "half", "vddd", DRIVER_P, "complement driver, 2x for equal edges")
n("MINH", "half_b", "half", "vss", DRIVER_N, "complement driver, minimum")

# wire estimates
sheet.new_row()
sheet.wire("CW1", "ibias_trim", "10f")
sheet.wire("CW2", "outp", "5f")
sheet.wire("CW3", "outn", "5f")

sheet.write(sys.argv[1])
