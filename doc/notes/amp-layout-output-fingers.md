# Amplifier output devices drawn short

The output devices are drawn as fingers so that they fit the rows: MOP (42/0.5) as 12 fingers of
3.5 um and MON (14/0.5) as 4 fingers of 3.5 um. The first LVS run of the drawn amplifier reported
54 pfets against 43 in the schematic and 41 nfets against 38, with parallel devices merged. In
the extracted netlist each finger of MOP and MON had a source and drain of its own, chained from
one finger to the next, so no finger's diffusions reached vdda, vss or out.

The finger width came from `expr {$w * $units / $nf}` with w = 42 and 14 given as integers, and
Tcl divided them as integers, so both devices were drawn with 3 um fingers. Their diffusions
then started 0.5 um above the row edge that the legs are drawn to, and every source and drain leg
stopped short of its contact. The width is now computed as a double, and LVS matches with both
devices at their schematic widths.
