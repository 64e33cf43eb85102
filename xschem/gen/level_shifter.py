#!/usr/bin/env python3
"""Device table of level_shifter; writes the schematic named on the command line."""

import sys

from sheet import Sheet

NFET = "nfet_g5v0d10v5"
PFET = "pfet_g5v0d10v5"

SIZES = dict(
    inv_p=(0.84, 0.15), inv_n=(0.42, 0.15),
    limit=(1.0, 0.5), load_on=(1.0, 0.5), load_off=(0.42, 4.0),
    stack=(3.0, 0.5), pull_down=(2.0, 0.5), keeper=(0.42, 0.5), start_cap=(1.0, 1.0),
    drive_p=(1.0, 0.5), drive_n=(0.5, 0.5), mid_p=(1.0, 0.5), mid_n=(0.5, 0.5),
    out_p=(2.5, 0.5), out_n=(1.25, 0.5), tg_n=(0.6, 0.5), tg_p=(1.2, 0.5),
)

PORTS = [("in", "i"), ("out", "o"), ("outb", "o"), ("vddd", "io"), ("vdda", "io"), ("vss", "io")]

sheet = Sheet("level_shifter", PORTS, columns=6)

# input inverter on vddd
sheet.fet("pfet_01v8", "M1", "inb", "in", "vddd", "vddd", *SIZES["inv_p"], note="complement of in")
sheet.fet("nfet_01v8", "M2", "inb", "in", "vss", "vss", *SIZES["inv_n"], note="input complement, minimum")

# cross-coupled core
sheet.new_row()
sheet.fet(PFET, "M3", "ya", "in", "vdda", "vdda", *SIZES["limit"],
          note="limiter, in high weakens it so M6 wins at ss_hot")
sheet.fet(PFET, "M4", "xa", "xb", "ya", "vdda", *SIZES["load_on"],
          note="about 10x M5, so xa wins the race while vddd is low")
sheet.fet(PFET, "M5", "xb", "xa", "vdda", "vdda", *SIZES["load_off"], note="long weak load")
sheet.fet(NFET, "M6", "xa", "in", "na", "vss", *SIZES["stack"], note="pull-down, gate swing only vddd")
sheet.fet(NFET, "M7", "na", "vddd", "vss", "vss", *SIZES["stack"], note="no pull-down on xa until vddd is up")
sheet.fet(NFET, "M8", "xb", "inb", "vss", "vss", *SIZES["pull_down"], note="xb pull-down, beats M5 at ss_cold")

# power-up bias, no static path
sheet.new_row()
sheet.fet(NFET, "M9", "xb", "xa", "vss", "vss", *SIZES["keeper"],
          note="one-sided keeper, holds xb low once xa is high")
sheet.fet(NFET, "M10", "xa", "vdda", "xa", "vss", *SIZES["start_cap"],
          note="MOS capacitor, lifts xa with vdda during the ramp")

# phase splitter, where both outputs follow nx and the pass gate stands in for one inverter delay
sheet.new_row()
sheet.fet(PFET, "M11", "nx", "xa", "vdda", "vdda", *SIZES["drive_p"], note="splitter input, small load on xa")
sheet.fet(NFET, "M12", "nx", "xa", "vss", "vss", *SIZES["drive_n"], note="half the pfet, equal edges")
sheet.fet(PFET, "M13", "ny", "nx", "vdda", "vdda", *SIZES["mid_p"], note="second splitter stage")
sheet.fet(NFET, "M14", "ny", "nx", "vss", "vss", *SIZES["mid_n"], note="half the pfet, equal edges")
sheet.fet(PFET, "M15", "out", "ny", "vdda", "vdda", *SIZES["out_p"],
          note="out driver, two inversions after nx keep out low during the ramp")
sheet.fet(NFET, "M16", "out", "ny", "vss", "vss", *SIZES["out_n"], note="half the pfet, equal edges")
sheet.new_row()
sheet.fet(PFET, "M17", "nz", "nx", "vdda", "vdda", *SIZES["out_p"], note="outb driver")
sheet.fet(NFET, "M18", "nz", "nx", "vss", "vss", *SIZES["out_n"], note="as M16")
sheet.fet(NFET, "M19", "nz", "vdda", "outb", "vss", *SIZES["tg_n"],
          note="always-on pass gate, sized so out and outb cross within 30 ps")
sheet.fet(PFET, "M20", "outb", "vss", "nz", "vdda", *SIZES["tg_p"], note="pfet half of the pass gate, 2x")

sheet.write(sys.argv[1])
