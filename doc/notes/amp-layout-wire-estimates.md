# Amplifier LVS against wire estimates

The amplifier's schematic carries eleven capacitors named CW_* (3 to 5 fF on fb, np_f, pn_f,
trim_p, trim_n, sn, sq, vbn and vbp, 2 fF on gp and gn) that stand in for wiring until the block
is drawn. The first LVS run of the drawn block stopped before any matching, with "the schematic
holds ideal elements, which can't be drawn: CW_fb, CW_np_f, ...". Sign-off refuses ideal
elements in a schematic that it compares with a layout.

The layout's own wiring now takes their place in the extracted netlist, so the estimates must
leave the schematic that LVS reads. `make layout` writes build/drawn/interpolating_amp.spice,
the netlist from xschem with every CW_ line removed, and signoff/interpolating_amp.toml points
its schematic there. LVS then matched. Once the channel configuration simulates the drawn
amplifier, the CW_ capacitors can be deleted from xschem/interpolating_amp.sch and this copy
becomes a plain one.
