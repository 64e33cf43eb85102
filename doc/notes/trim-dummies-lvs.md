# Trim DAC dummies left in the LVS netlist

The unit column of the trim DAC has a dummy row at each end, under the same poly sheet as the 41
working units, so its gate is ibias_trim. In the first draft of the layout (not committed) the
dummies had drain and source on vss. `signoff extract signoff/trim_dac.toml trim_dac` reported
27 nfet_g5v0d10v5 in the layout against 26 in the schematic, with one extra gate on ibias_trim.
A device with its gate on ibias_trim and drain and source on vss is a working transistor that
happens to have Vds = 0, and LVS keeps it.

We tied the dummies' drain and source to the ibias_trim column as well, so gate, drain and
source are one net. Such a dummy carries no current, and LVS drops it: the match then reported
65 devices and 11 ports. Its gate capacitance lands on ibias_trim, a DC node that already carries
the gates of 39 units of the same size. Cutting the poly sheet to give the dummies a gate of
their own on vss was the other choice, but each row's poly is 0.68 um tall at a 0.74 um pitch,
and the 0.21 um poly spacing would have moved the dummies 0.15 um further out.
