# sampling_network layout, drawn with the kit's device generators and wired by hand.
# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sampling_network.tcl

set out build/layout
# start from nothing: load would read cells saved by an earlier run
file mkdir $out
foreach file [glob -nocomplain $out/sn_*.mag $out/sampling_network.*] {
    file delete $file
}

# Three identical path columns and a column of delay inverters. Each path column has an
# nfet band at the bottom, a channel of six gate tracks and a pfet band in one nwell above
# it. The capacitors lie over the channel and the pfet band, so their bottom plates (vss)
# shield the top plates from the wiring below. The ramp buses run outside both bands, so
# that no bus wire crosses a path. Coordinates are in um.
set pitch 11.08
set x0 2.8
set cap_x 5.6
set cap_y 10.42

proc um {value} { return [expr {round($value * 200)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# via1 on a 0.26 um square, centred
proc via1 {x y} {
    box values [um [expr {$x - 0.13}]] [um [expr {$y - 0.13}]] [um [expr {$x + 0.13}]] [um [expr {$y + 0.13}]]
    sky130::via1_draw
}

# ports are numbered in the schematic's order
set ports {vrn vrp hold hold_b sel_a sel_a_b sel_b sel_b_b in_a in_b in_c vdda vss}

proc label_on {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make [expr {[lsearch -exact $::ports $name] + 1}]
}

# device cells
proc device {name type w l nf topc botc} {
    load $name
    box values 0 0 0 0
    set parameters [dict merge [sky130::sky130_fd_pr__${type}_defaults] \
        [list w $w l $l nf $nf guard 0 topc $topc botc $botc]]
    sky130::sky130_fd_pr__${type}_draw $parameters
    save $::out/$name
}

device sn_nsel nfet_g5v0d10v5 4 0.5 1 1 0
# wider than the p switch, because the n dummy is at the least width
device sn_nsw nfet_g5v0d10v5 0.92 0.5 1 1 0
# longer than half the switch: the switch now passes more of its charge to in
device sn_ndum nfet_g5v0d10v5 0.42 0.58 1 1 0
# the 8 um pfet as two 4 um fingers, the outer diffusions on mid as in the schematic's junction areas
device sn_psel pfet_g5v0d10v5 4 0.5 2 0 1
device sn_psw pfet_g5v0d10v5 0.84 0.5 1 0 1
device sn_pdum pfet_g5v0d10v5 0.42 0.5 1 0 1
device sn_nfast nfet_g5v0d10v5 0.42 0.5 1 1 0
device sn_pfast pfet_g5v0d10v5 0.42 0.5 1 0 1
device sn_nslow nfet_g5v0d10v5 0.42 2 1 1 0
device sn_pslow pfet_g5v0d10v5 0.42 2 1 0 1
device sn_pdrive pfet_g5v0d10v5 0.84 0.5 1 0 1

load sn_cap
box values 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 6.92 l 6.92}]
save $out/sn_cap

addpath $out
load sampling_network
snap internal

proc place {cell x y} {
    getcell $cell child 0 0 parent ${x}um ${y}um
}

proc via2 {x y} {
    box values [um [expr {$x - 0.14}]] [um [expr {$y - 0.14}]] [um [expr {$x + 0.14}]] [um [expr {$y + 0.14}]]
    sky130::via2_draw
}

# one path column; gates are the channel segments of sel and sel_b. The outer switch
# (the third nfet and pfet) joins mid to the middle node t, and the inner switch with
# its dummies joins t to in.
proc path {index sel sel_b} {
    global x0 pitch cap_x cap_y
    set o [expr {$x0 + $index * $pitch}]
    proc X {x} "return \[expr {$o + \$x}\]"

    # nfet band: diffusions 1.2 to 5.2 (big) and about 2.0 (small)
    place sn_nsel [X 0.8] 3.355
    place sn_nsel [X 2.3] 3.355
    place sn_nsel [X 3.8] 3.355
    place sn_nsw [X 6.9] 2.115
    place sn_ndum [X 8.4] 2.155

    # pfet band: diffusions 9.8 to 13.8 (big) and about 10.5 (small)
    place sn_psel [X 0.45] 11.62
    place sn_psel [X 2.75] 11.62
    place sn_psel [X 5.05] 11.62
    place sn_pdum [X 6.9] 10.32
    place sn_psw [X 8.4] 10.32

    place sn_cap [X $cap_x] $cap_y

    # selector gates
    rect m1 [X -0.175] 9.365 [X 1.075] 9.595
    rect m1 [X 2.125] 9.365 [X 3.375] 9.595
    rect m1 [X 0.685] 5.36 [X 0.915] 9.595
    rect m1 [X 2.185] 5.36 [X 2.415] 9.595
    via1 [X 0.8] 7.85
    via1 [X 2.3] 7.25
    rect m2 [X 0.3] 7.07 [X 2.7] 7.43
    rect m2 [X 0.3] 7.67 [X 2.7] 8.03

    # outer switch gates
    rect m1 [X 3.685] 5.36 [X 3.915] 6.23
    rect m1 [X 3.2] 5.87 [X 3.915] 6.23
    via1 [X 3.35] 6.05
    rect m1 [X 4.455] 9.365 [X 5.675] 9.595
    rect m1 [X 4.935] 8.9 [X 5.165] 9.595
    via1 [X 5.05] 9.05

    # inner switch and dummy gates. The hold_b line sits 0.03 um further from the in
    # link than the hold line: their edges are opposite, and the extracted couplings onto
    # in then agree within a few aF (each aF left over is about 30 uV of pedestal).
    rect m1 [X 6.755] 2.58 [X 6.985] 10.085
    rect m1 [X 8.285] 2.37 [X 8.515] 9.875
    via1 [X 6.87] 6.65
    via1 [X 8.4] 8.45

    # mid: selectors to the outer switch
    rect m1 [X 1.08] 1.2 [X 2.02] 5.2
    rect m1 [X 1.125] 9.8 [X 2.075] 13.8
    rect m1 [X 1.3] 5.0 [X 1.8] 10.0
    rect m2 [X 1.3] 1.82 [X 3.6] 2.18
    via1 [X 1.55] 2.0
    via1 [X 3.405] 2.0
    rect m2 [X -0.52] 10.32 [X 5.23] 10.68
    via1 [X -0.34] 10.5
    via1 [X 1.6] 10.5
    via1 [X 3.54] 10.5
    via1 [X 5.05] 10.5

    # t: outer switch to inner switch, over the top of the pfet band
    rect m1 [X 4.08] 1.58 [X 6.62] 2.21
    rect m1 [X 4.08] 4.8 [X 4.66] 5.0
    rect m1 [X 4.45] 4.8 [X 4.66] 8.8
    rect m1 [X 4.08] 8.6 [X 4.66] 8.8
    rect m1 [X 4.08] 8.6 [X 4.27] 10.0
    rect m1 [X 8.68] 10.1 [X 8.91] 12.5
    rect m2 [X 4.08] 12.12 [X 8.975] 12.48
    via1 [X 4.26] 12.3
    via1 [X 5.84] 12.3
    via1 [X 8.795] 12.3

    # in: switch and dummy diffusions joined, one link through the channel
    rect m1 [X 7.18] 1.58 [X 8.12] 2.21
    rect m1 [X 7.18] 2.21 [X 7.765] 2.42
    rect m1 [X 7.89] 1.4 [X 8.91] 1.63
    rect m1 [X 7.89] 1.4 [X 8.12] 1.79
    rect m1 [X 8.68] 1.4 [X 8.91] 1.79
    rect m1 [X 7.18] 10.29 [X 8.12] 10.71
    rect m1 [X 7.535] 10.08 [X 8.12] 10.71
    rect m1 [X 6.39] 10.92 [X 7.41] 11.15
    rect m1 [X 6.39] 10.71 [X 6.62] 10.92
    rect m1 [X 7.18] 10.71 [X 7.41] 10.92
    rect m1 [X 7.535] 1.79 [X 7.765] 10.71

    # in up to the capacitor's top plate, clear of the bottom plate
    via1 [X 7.65] 3.25
    rect m2 [X 7.47] 3.07 [X 7.83] 3.93
    box values [um [X 7.51]] [um 3.6] [um [X 7.79]] [um 3.88]
    sky130::via2_draw
    rect m3 [X 7.44] 3.575 [X 7.86] 4.42
    box values [um [X 7.49]] [um 4.1] [um [X 7.81]] [um 4.42]
    sky130::via3_draw
    rect m4 [X 7.485] 4.095 [X 7.815] 8.0

    # vrn and vrp taps: buses below the nfet band and above the pfet band
    rect m2 [X 0.225] -1.2 [X 0.585] 1.5
    via1 [X 0.405] -1.05
    via1 [X 0.405] 1.35
    rect m2 [X 2.515] -0.6 [X 2.875] 1.5
    via1 [X 2.695] -0.45
    via1 [X 2.695] 1.35
    rect m2 [X 0.27] 13.15 [X 0.63] 16.05
    via1 [X 0.45] 13.3
    via1 [X 0.45] 15.9
    rect m2 [X 2.57] 13.15 [X 2.93] 15.35
    via1 [X 2.75] 13.3
    via1 [X 2.75] 15.2

    # shields between this path's in and the next path's selectors
    rect m1 [X 9.485] 0.27 [X 9.715] 14.0
    rect m1 [X 10.085] 7.67 [X 10.315] 14.6

    if {$sel ne ""} {
        label_on $sel m2 [X 0.4] 7.07 [X 0.6] 7.43
        label_on $sel_b m2 [X 0.4] 7.67 [X 0.6] 8.03
    }
    label_on in_[string index abc $index] m1 [X 7.535] 3.0 [X 7.765] 3.2
    return $o
}

path 0 sel_a sel_a_b
path 1 sel_b sel_b_b
set oc [path 2 "" ""]
set xd [expr {$oc + $pitch}]
set right [expr {$xd + 8.7}]

# vrn and vrp: m1 buses outside the bands, joined at the left edge in m2
rect m1 -1.0 -1.2 [expr {$oc + 0.585}] -0.9
rect m1 -1.6 -0.6 [expr {$oc + 2.875}] -0.3
rect m1 -1.0 15.05 [expr {$oc + 2.93}] 15.35
rect m1 -1.6 15.75 [expr {$oc + 0.63}] 16.05
rect m2 -1.0 -1.2 -0.64 15.35
via1 -0.82 -1.05
via1 -0.82 15.2
rect m2 -1.6 -0.6 -1.24 16.05
via1 -1.42 -0.45
via1 -1.42 15.9
label_on vrn m2 -1.0 5.0 -0.64 5.2
label_on vrp m2 -1.6 5.0 -1.24 5.2

# gate rails across every path. Both hold tracks run past the outer paths, so that every
# path's in link crosses them alike. The selector tracks lie between them: side by side,
# their coupling skewed the two edges against each other and doubled the pedestal's
# change over level.
rect m2 2.0 5.87 [expr {$xd + 7.25}] 6.23
rect m2 2.0 6.47 [expr {$xd + 0.95}] 6.83
rect m2 2.0 8.27 [expr {$oc + 10.6}] 8.63
rect m2 2.0 8.87 [expr {$xd + 8.1}] 9.23
label_on hold_b m2 2.0 6.47 2.2 6.83
label_on hold m2 2.0 8.27 2.2 8.63

# path c's selector ties pass vrn: its sel segment to vss, its sel_b segment to vdda
rect m2 [expr {$oc + 2.7}] 7.07 [expr {$oc + 9.75}] 7.43
rect m2 [expr {$oc + 2.7}] 7.67 [expr {$oc + 10.35}] 8.03
via1 [expr {$oc + 9.6}] 7.25
via1 [expr {$oc + 10.2}] 7.85

# delay inverters: hold_b to early (fast), early to hold_late_b (L = 2 um, the delay),
# hold_late_b to hold_late
proc inverter {x ncell pcell c pw input output} {
    place $ncell $x 1.865
    place $pcell $x [expr {$pw > 0.5 ? 10.44 : 10.23}]
    set gate 9.765
    rect m1 [expr {$x - 0.115}] 2.08 [expr {$x + 0.115}] 9.9
    # sources
    rect m1 [expr {$x - $c - 0.115}] 0.27 [expr {$x - $c + 0.115}] 1.9
    rect m1 [expr {$x - $c - 0.115}] 10.3 [expr {$x - $c + 0.115}] 14.6
    # drains, joined clear of the gate contacts
    set out [expr {$x + $c + 0.45}]
    rect m1 [expr {$x + $c - 0.115}] 1.5 [expr {$out + 0.115}] 1.75
    rect m1 [expr {$out - 0.115}] 1.5 [expr {$out + 0.115}] 10.45
    rect m1 [expr {$x + $c - 0.115}] 10.2 [expr {$out + 0.115}] 10.45
    return $out
}
set out1 [inverter [expr {$xd + 0.8}] sn_nfast sn_pfast 0.395 0.42 hold_b early]
via1 [expr {$xd + 0.8}] 6.65
set out2 [inverter [expr {$xd + 4.1}] sn_nslow sn_pslow 1.145 0.42 early hold_late_b]
rect m2 [expr {$out1 - 0.18}] 3.32 [expr {$xd + 4.28}] 3.68
via1 $out1 3.5
via1 [expr {$xd + 4.1}] 3.5
via1 $out2 6.05
set out3 [inverter [expr {$xd + 7.1}] sn_nfast sn_pdrive 0.395 0.84 hold_late_b hold_late]
via1 [expr {$xd + 7.1}] 6.05
via1 $out3 9.05

# substrate tap along the bottom, vss
box values [um 0.3] [um 0.3] [um [expr {$right - 0.1}]] [um 0.47]
sky130::mvsubconn_draw
box values [um 0.3] [um 0.3] [um [expr {$right - 0.1}]] [um 0.47]
sky130::mcon_draw
rect m1 0.2 0.27 $right 0.5
label_on vss m1 0.3 0.27 0.6 0.5

# nwell and its tap along the top, vdda
rect nwell 1.7 9.1 $right 15.05
box values [um 2.2] [um 14.4] [um [expr {$right - 0.5}]] [um 14.57]
paint mvnsc
box values [um 2.08] [um 14.28] [um [expr {$right - 0.38}]] [um 14.69]
paint mvnsd
box values [um 2.12] [um 14.4] [um [expr {$right - 0.42}]] [um 14.57]
paint li
box values [um 2.2] [um 14.4] [um [expr {$right - 0.5}]] [um 14.57]
sky130::mcon_draw
rect m1 2.14 14.37 $right 14.6
label_on vdda m1 2.3 14.37 2.6 14.6

# capacitor bottom plates: one m3 sheet under all three, reaching over the channel and
# the top buses so that no top plate's edge sees a wire, a dummy edge left of path a, as
# the neighbour's bottom contact, and the plates' way down to vss at the left edge
set cap_left [expr {$x0 + $cap_x - $pitch}]
rect m3 [expr {min(0.1, $cap_left + 3.7)}] 4.85 [expr {$oc + $cap_x + 4.39}] 16.3
rect m4 [expr {$cap_left + 3.89}] [expr {$cap_y - 3.6}] [expr {$cap_left + 4.37}] [expr {$cap_y + 3.6}]
box values [um [expr {$cap_left + 3.97}]] [um [expr {$cap_y - 3.52}]] [um [expr {$cap_left + 4.29}]] [um [expr {$cap_y + 3.52}]]
paint via3
via1 0.34 9.03
box values [um 0.2] [um 9.4] [um 0.48] [um 9.68]
sky130::via2_draw
rect m2 0.15 8.85 0.53 9.73
rect m1 0.2 0.27 0.5 9.16

select top cell
set bbox [box values]
puts [format "sampling_network: %.2f x %.2f um, %.1f um2" \
    [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 200.0}] \
    [expr {([lindex $bbox 3] - [lindex $bbox 1]) / 200.0}] \
    [expr {([lindex $bbox 2] - [lindex $bbox 0]) * ([lindex $bbox 3] - [lindex $bbox 1]) / 40000.0}]]

drc check
drc catchup
puts "magic drc: [drc list count total]"
foreach {why boxes} [drc listall why] { foreach b $boxes { puts "  $why: [lmap v $b {expr {$v / 200.0}}]" } }
gds write $out/sampling_network.gds
save $out/sampling_network
quit -noprompt
