#!/usr/bin/env python3
"""Device table of interpolating_amp; writes the schematic named on the command line."""

import sys

from sheet import Sheet

PORTS = [("in_a", "i"), ("in_b", "i"), ("in_c", "i"), ("fb", "i"), ("out", "o"),
         ("trim_p", "io"), ("trim_n", "io"), ("ibias", "i"), ("vbn", "o"), ("vdda", "io"), ("vss", "io")]

# unit sizes
NU = (2, 4)      # nfet mirror unit, 0.5 uA at vbn
NH = (2, 8)      # nfet half unit, 0.25 uA
PU = (2, 4)      # pfet mirror unit, 0.25 uA at vbp
FOL_N = (2, 4)   # follower units
FOL_P = (1.5, 3)
PAIR_N = (1.5, 6)  # pair units, 0.2 uA each side
PAIR_P = (8, 3)
STEER = (4, 0.5)
ABN = (4, 1)
ABN_REP = (2, 1)
ABP = (8, 1)
ABP_REP = (4, 1)
REPN = (1, 0.5)
REPP = (3, 0.5)
OUTN = (14, 0.5)
OUTP = (42, 0.5)
CC = (15, 15)

sheet = Sheet("interpolating_amp", PORTS, columns=10)


def n(name, drain, gate, source, size, note, body="vss"):
    sheet.fet("nfet_g5v0d10v5", name, drain, gate, source, body, *size, note=note)


def p(name, drain, gate, source, size, note, body="vdda"):
    sheet.fet("pfet_g5v0d10v5", name, drain, gate, source, body, *size, note=note)


# bias
n("MB0", "ibias", "ibias", "vbn", NU, "stacks ibias on the vbn diode")
n("MB1", "vbn", "vbn", "vss", NU, "vbn diode unit, 0.5 uA")
n("MB2", "vbn", "vbn", "vss", NU, "vbn diode unit, 0.5 uA")
n("MB3", "vbp", "vbn", "vss", NH, "vbp leg, 0.25 uA")
p("MB4", "vbp", "vbp", "vdda", PU, "vbp diode, 0.25 uA")
n("MB5", "vbpc", "vbn", "vss", (2, 16), "vbpc leg, 0.125 uA")
p("MB6", "vbpc", "vbpc", "vdda", (0.42, 16), "long diode sets cascode headroom")
p("MB7", "vbnc", "vbp", "vdda", (2, 8), "vbnc leg, 0.125 uA")
n("MB8", "vbnc", "vbnc", "vss", (0.42, 20), "long diode sets cascode headroom")
p("MV1", "vm1", "vm1", "vdda", (0.42, 20), "half-supply divider", body="vdda")
p("MV2", "vmid", "vmid", "vm1", (0.42, 20), "half-supply divider", body="vm1")
p("MV3", "vm3", "vm3", "vmid", (0.42, 20), "half-supply divider", body="vmid")
p("MV4", "vss", "vss", "vm3", (0.42, 20), "half-supply divider", body="vm3")
sheet.mim("CV", "vmid", "vss", 7, 7, "holds vmid against steering kick, 0.1 pF")

# followers, one unit per pair unit they drive, 0.125 uA each
sheet.new_row()
for side, units in (("a", 2), ("b", 1), ("c", 1), ("f", 4)):
    count = f"{units} unit" + ("s" if units > 1 else "")
    gate = "fb" if side == "f" else f"in_{side}"
    p(f"MFP{side}", "vss", gate, f"np_{side}", FOL_P + (units,), f"PMOS follower into N pairs, {count}",
      body=f"np_{side}")
    p(f"MSP{side}", f"np_{side}", "vbp", "vdda", (2, 8, units), f"follower source, {units} x 0.125 uA")
    n(f"MFN{side}", "vdda", gate, f"pn_{side}", FOL_N + (units,), f"NMOS follower into P pairs, {count}")
    n(f"MSN{side}", f"pn_{side}", "vbn", "vss", (2, 16, units), f"follower sink, {units} x 0.125 uA")

# steering, fb against vmid splits 1.6 uA between the polarities
sheet.new_row()
p("MST", "st", "vbp", "vdda", (2, 4, 7), "steering tail, 1.75 uA")
p("MKN", "sn", "vbp", "vdda", (2, 16), "keeps the idle N mirror warm, 60 nA")
p("MKP", "sp", "vbp", "vdda", (2, 16), "keeps the idle P mirror warm, 60 nA")
p("MSF", "sn", "fb", "st", STEER, "low fb: current to N tails", body="st")
p("MSR", "sp", "vmid", "st", STEER, "high fb: current to P tails", body="st")
for k in range(1, 5):
    n(f"MDN{k}", "sn", "sn", "vss", NU, "N tail mirror diode unit")
    n(f"MTN{k}", f"tn{k}", "sn", "vss", NU, "N unit pair tail")
n("MDP1", "sp", "sp", "vss", (2, 4, 2), "P path diode, 2 units")
n("MDP2", "sq", "sp", "vss", (2, 4), "P path mirror, half")
p("MDQ", "sq", "sq", "vdda", (4, 4, 2), "P tail mirror diode, 2 units")
for k in range(1, 5):
    p(f"MTP{k}", f"tp{k}", "sq", "vdda", (4, 4), "P unit pair tail")

# unit pairs, in_a drives units 1 and 2, in_b unit 3, in_c unit 4
sheet.new_row()
source_of = {1: "a", 2: "a", 3: "b", 4: "c"}
for k in range(1, 5):
    side = source_of[k]
    n(f"MNI{k}", "trim_p", f"np_{side}", f"tn{k}", PAIR_N, f"N unit {k}, in_{side} side, gm/ID near 12")
    n(f"MNF{k}", "trim_n", "np_f", f"tn{k}", PAIR_N, f"N unit {k}, feedback side")
    p(f"MPI{k}", "gr", f"pn_{side}", f"tp{k}", PAIR_P, f"P unit {k}, in_{side} side, gm/ID near 15",
      body=f"tp{k}")
    p(f"MPF{k}", "gl", "pn_f", f"tp{k}", PAIR_P, f"P unit {k}, feedback side", body=f"tp{k}")

# folded cascode
sheet.new_row()
p("MP1", "trim_n", "vbp", "vdda", (2, 4, 9), "top source, 2.25 uA")
p("MP2", "trim_p", "vbp", "vdda", (2, 4, 9), "top source, 2.25 uA")
p("MPC1", "hl", "vbpc", "trim_n", (4, 1), "PMOS cascode")
p("MPC2", "gp", "vbpc", "trim_p", (4, 1), "PMOS cascode")
p("MFLP", "ll", "vabp", "hl", ABP, "left floating source, matches right")
n("MFLN", "hl", "vabn", "ll", ABN, "left floating source, matches right")
p("MABP", "gn", "vabp", "gp", ABP, "class-AB control")
n("MABN", "gp", "vabn", "gn", ABN, "class-AB control")
n("MNC1", "ll", "vbnc", "gl", (4, 1), "NMOS cascode")
n("MNC2", "gn", "vbnc", "gr", (4, 1), "NMOS cascode")
n("MN1", "gl", "ll", "vss", (4, 4), "bottom mirror")
n("MN2", "gr", "ll", "vss", (4, 4), "bottom mirror")

# class-AB bias stacks
sheet.new_row()
p("MQS", "vabn", "vbp", "vdda", PU, "stack feed, 0.25 uA")
n("MQN2", "vabn", "vabn", "qn", ABN_REP, "replica of MABN")
n("MQN1", "qn", "qn", "vss", REPN, "replica of output nfet, 1/14")
n("MQK", "vabp", "vbn", "vss", NH, "stack feed, 0.25 uA")
p("MQP2", "vabp", "vabp", "qp", ABP_REP, "replica of MABP")
p("MQP1", "qp", "qp", "vdda", REPP, "replica of output pfet, 1/14")

# output
sheet.new_row()
p("MOP", "out", "gp", "vdda", OUTP, "output pfet, 3.5 uA quiescent")
n("MON", "out", "gn", "vss", OUTN, "output nfet, 3.5 uA quiescent")
sheet.mim("CC1", "out", "trim_p", *CC, "cascode Miller, 0.45 pF")
sheet.mim("CC2", "out", "gr", *CC, "cascode Miller, 0.45 pF")

# wire estimates
sheet.new_row()
for net, value in (("fb", "3f"), ("np_f", "3f"), ("pn_f", "3f"), ("trim_p", "5f"), ("trim_n", "5f"),
                   ("sn", "3f"), ("sq", "3f"), ("vbn", "5f"), ("vbp", "5f"), ("gp", "2f"), ("gn", "2f")):
    sheet.wire(f"CW_{net}", net, value)

sheet.write(sys.argv[1])
