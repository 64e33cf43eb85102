#!/usr/bin/env python3
"""Device table of comparator; writes the schematic named on the command line."""

import sys

from sheet import Sheet

PORTS = [(net, "i") for net in ("inp", "inm", "swap", "swap_b", "cal_en", "cal_en_b", "strobe", "strobe_b",
                                "vbn")]
PORTS += [("decision", "o"), ("vdda", "io"), ("vddd", "io"), ("vss", "io")]

sheet = Sheet("comparator", PORTS)


def n(name, drain, gate, source, body, w, l, note=None):
    sheet.fet("nfet_g5v0d10v5", name, drain, gate, source, body, w, l, note=note)


def p(name, drain, gate, source, body, w, l, note=None):
    sheet.fet("pfet_g5v0d10v5", name, drain, gate, source, body, w, l, note=note)


# input swap
n("MTN1", "xp", "swap_b", "inp", "vss", 1, 0.5, "swap gates, small to limit injection")
p("MTP1", "xp", "swap", "inp", "vdda", 2, 0.5, "pfet 2x the nfet, flat on-resistance")
n("MTN2", "xm", "swap_b", "inm", "vss", 1, 0.5, "as MTN1")
p("MTP2", "xm", "swap", "inm", "vdda", 2, 0.5, "as MTP1")
n("MTN3", "xm", "swap", "inp", "vss", 1, 0.5, "as MTN1, exchanged path")
p("MTP3", "xm", "swap_b", "inp", "vdda", 2, 0.5, "as MTP1, exchanged path")
n("MTN4", "xp", "swap", "inm", "vss", 1, 0.5, "as MTN1, exchanged path")
p("MTP4", "xp", "swap_b", "inm", "vdda", 2, 0.5, "as MTP1, exchanged path")

# bias switch
sheet.new_row()
n("MB1", "vbn", "cal_en", "nbias", "vss", 1, 0.5, "passes vbn while calibrating")
n("MB2", "nbias", "cal_en_b", "vss", "vss", 1, 0.5, "holds the tail off")

# preamplifier
sheet.new_row()
n("M1", "pm", "xp", "tail", "vss", 40, 10, "input pair, 400 um2 each, 0.58 mV pair sigma")
n("M2", "pp", "xm", "tail", "vss", 40, 10, "matches M1")
n("MT", "tail", "nbias", "vss", "vss", 16, 4, "tail, 8x the 0.5 uA reference for settling")
p("MD1", "pm", "pm", "vdda", "vdda", 3.4, 6.4, "diode load, gm/ID near 4")
p("MX1", "pm", "pp", "vdda", "vdda", 1.7, 6.4, "cross load, half the diode, gain x3")
p("MD2", "pp", "pp", "vdda", "vdda", 3.4, 6.4, "matches MD1")
p("MX2", "pp", "pm", "vdda", "vdda", 1.7, 6.4, "matches MX1")

# latch input isolation, open while the latch evaluates
sheet.new_row()
n("MI1", "pp", "strobe_b", "lp", "vss", 0.42, 0.5, "blocks latch kickback, small for low injection")
n("MI2", "pm", "strobe_b", "lm", "vss", 0.42, 0.5, "matches MI1")
sheet.mim("CH1", "lp", "vss", 5.5, 5.5, "holds the latch gates up as its sources fall")
sheet.mim("CH2", "lm", "vss", 5.5, 5.5, "matches CH1")

# regenerative latch
sheet.new_row()
n("MS0", "sat", "strobe", "vss", "vss", 4, 0.5, "latch tail")
n("MS1", "sa", "lp", "sat", "vss", 8, 1, "latch input pair, 4.1 mV pair sigma")
n("MS2", "sb", "lm", "sat", "vss", 8, 1, "matches MS1")
n("MN3", "la", "lb", "sa", "vss", 2, 1, "cross pair sized for offset")
n("MN4", "lb", "la", "sb", "vss", 2, 1, "matches MN3")
p("MP3", "la", "lb", "vdda", "vdda", 2, 1, "pull-up of the cross pair")
p("MP4", "lb", "la", "vdda", "vdda", 2, 1, "matches MP3")
p("MR1", "la", "strobe", "vdda", "vdda", 1, 0.5, "reset while strobe is low")
p("MR2", "lb", "strobe", "vdda", "vdda", 1, 0.5, "as MR1")
p("MR3", "sa", "strobe", "vdda", "vdda", 1, 0.5, "resets the inner node too")
p("MR4", "sb", "strobe", "vdda", "vdda", 1, 0.5, "as MR3")

# latch output buffers, equal loads on both sides whatever the held state
sheet.new_row()
p("MBP1", "set", "la", "vdda", "vdda", 1, 0.5, "isolate the latch from the hold state")
n("MBN1", "set", "la", "vss", "vss", 1, 0.5, "half the pfet, equal edges")
p("MBP2", "rst", "lb", "vdda", "vdda", 1, 0.5, "matches MBP1")
n("MBN2", "rst", "lb", "vss", "vss", 1, 0.5, "matches MBN1")

# hold latch, NOR pair on vdda
sheet.new_row()
p("MQP1", "q_mid", "rst", "vdda", "vdda", 2, 0.5, "set-reset hold until next strobe")
p("MQP2", "q", "qb", "q_mid", "vdda", 2, 0.5, "series pfet of the NOR, 2x")
n("MQN1", "q", "rst", "vss", "vss", 1, 0.5, "NOR pull-down, minimum length")
n("MQN2", "q", "qb", "vss", "vss", 1, 0.5, "as MQN1")
p("MQBP1", "qb_mid", "set", "vdda", "vdda", 2, 0.5, "mirror of MQP1")
p("MQBP2", "qb", "q", "qb_mid", "vdda", 2, 0.5, "mirror of MQP2")
n("MQBN1", "qb", "set", "vss", "vss", 1, 0.5, "mirror of MQN1")
n("MQBN2", "qb", "q", "vss", "vss", 1, 0.5, "mirror of MQN2")

# output on vddd, gated by cal_en
sheet.new_row()
p("MGP1", "dec_b", "q", "vddd", "vddd", 1, 0.5, "gate with cal_en, vddd levels from here")
p("MGP2", "dec_b", "cal_en", "vddd", "vddd", 1, 0.5, "NAND pfet, as MGP1")
n("MGN1", "dec_b", "q", "gate_mid", "vss", 1, 0.5, "NAND series nfet")
n("MGN2", "gate_mid", "cal_en", "vss", "vss", 1, 0.5, "as MGN1")
p("MOP", "decision", "dec_b", "vddd", "vddd", 2, 0.5, "output buffer")
n("MON", "decision", "dec_b", "vss", "vss", 1, 0.5, "half the pfet, equal edges")

# wire estimates
sheet.new_row()
sheet.wire("CW1", "inp", "5f")
sheet.wire("CW2", "inm", "5f")
sheet.wire("CW3", "vbn", "5f")
sheet.wire("CW4", "decision", "5f")
sheet.wire("CW5", "pp", "1f")
sheet.wire("CW6", "pm", "1f")

sheet.write(sys.argv[1])
