# sampling_network layout, drawn with the kit's device generators and wired by hand.
# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sampling_network.tcl

set out build/layout
# start from nothing: load would read cells saved by an earlier run
file mkdir $out
foreach file [glob -nocomplain $out/sn_*.mag $out/sampling_network.*] {
    file delete $file
}

# Three identical path columns at the capacitor pitch. Each column has an nfet band at
# the bottom, a channel of four gate tracks and a pfet band in one nwell above it. The
# capacitors lie over the channel and the pfet band, so their bottom plates (vss) shield
# the top plates from the wiring below. Coordinates are in um.
set pitch 8.78
set x0 2.8
set cap_x 3.3
set cap_y 9.22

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
proc device {name type w nf topc botc} {
    load $name
    box values 0 0 0 0
    set parameters [dict merge [sky130::sky130_fd_pr__${type}_defaults] \
        [list w $w l 0.5 nf $nf guard 0 topc $topc botc $botc]]
    sky130::sky130_fd_pr__${type}_draw $parameters
    save $::out/$name
}

device sn_nsel nfet_g5v0d10v5 4 1 1 0
# wider than the p switch, because the n dummy is at the least width
device sn_nsw nfet_g5v0d10v5 0.92 1 1 0
device sn_ndum nfet_g5v0d10v5 0.42 1 1 0
# the 8 um pfet as two 4 um fingers, the outer diffusions on mid as in the schematic's junction areas
device sn_psel pfet_g5v0d10v5 4 2 0 1
device sn_psw pfet_g5v0d10v5 0.84 1 0 1
device sn_pdum pfet_g5v0d10v5 0.42 1 0 1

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

# one path column; gates are the channel segments of sel and sel_b
proc path {index sel sel_b} {
    global x0 pitch cap_x cap_y
    set o [expr {$x0 + $index * $pitch}]
    proc X {x} "return \[expr {$o + \$x}\]"

    # nfet band: diffusions 1.2 to 5.2 (big) and about 2.0 (small)
    place sn_nsel [X 0.8] 3.355
    place sn_nsel [X 2.3] 3.355
    place sn_nsw [X 4.6] 2.115
    place sn_ndum [X 6.1] 2.155

    # pfet band: diffusions 8.6 to 12.6 (big) and about 9.3 (small)
    place sn_psel [X 0.45] 10.42
    place sn_psel [X 2.75] 10.42
    place sn_pdum [X 4.6] 9.12
    place sn_psw [X 6.1] 9.12

    place sn_cap [X $cap_x] $cap_y

    # gate lines, nfet gate contact to pfet gate contact. The hold_b line sits 0.03 um
    # further from the in link than the hold line: their edges are opposite, and the
    # extracted couplings onto in then agree within a few aF (each aF left over is about
    # 30 uV of pedestal).
    rect m1 [X -0.175] 8.165 [X 1.075] 8.395
    rect m1 [X 2.125] 8.165 [X 3.375] 8.395
    rect m1 [X 0.685] 5.36 [X 0.915] 8.395
    rect m1 [X 2.185] 5.36 [X 2.415] 8.395
    rect m1 [X 4.455] 2.58 [X 4.685] 8.885
    rect m1 [X 5.985] 2.37 [X 6.215] 8.675
    via1 [X 0.8] 7.25
    via1 [X 2.3] 6.65
    via1 [X 4.57] 6.05
    via1 [X 6.1] 7.85

    # mid: fills between the selectors, one link through the channel, m2 in each band
    rect m1 [X 1.08] 1.2 [X 2.02] 5.2
    rect m1 [X 1.125] 8.6 [X 2.075] 12.6
    rect m1 [X 1.3] 5.0 [X 1.8] 8.8
    rect m2 [X 1.3] 1.82 [X 4.4] 2.18
    via1 [X 1.55] 2.0
    via1 [X 4.205] 2.0
    rect m2 [X -0.52] 9.12 [X 6.675] 9.48
    via1 [X -0.34] 9.3
    via1 [X 1.6] 9.3
    via1 [X 3.54] 9.3
    via1 [X 6.495] 9.3

    # in: switch and dummy diffusions joined, one link through the channel
    rect m1 [X 4.88] 1.58 [X 5.82] 2.21
    rect m1 [X 4.88] 2.21 [X 5.465] 2.42
    rect m1 [X 5.59] 1.4 [X 6.61] 1.63
    rect m1 [X 5.59] 1.4 [X 5.82] 1.79
    rect m1 [X 6.38] 1.4 [X 6.61] 1.79
    rect m1 [X 4.88] 9.09 [X 5.82] 9.51
    rect m1 [X 5.235] 8.88 [X 5.82] 9.51
    rect m1 [X 4.09] 9.72 [X 5.11] 9.95
    rect m1 [X 4.09] 9.51 [X 4.32] 9.72
    rect m1 [X 4.88] 9.51 [X 5.11] 9.72
    rect m1 [X 5.235] 1.79 [X 5.465] 9.51

    # in up to the capacitor's top plate, clear of the bottom plate
    via1 [X 5.35] 3.25
    rect m2 [X 5.17] 3.07 [X 5.53] 3.93
    box values [um [X 5.21]] [um 3.6] [um [X 5.49]] [um 3.88]
    sky130::via2_draw
    rect m3 [X 5.14] 3.575 [X 5.56] 4.42
    box values [um [X 5.19]] [um 4.1] [um [X 5.51]] [um 4.42]
    sky130::via3_draw
    rect m4 [X 5.185] 4.095 [X 5.515] 6.8

    # vrn and vrp taps
    via1 [X 0.405] 1.35
    via1 [X 2.695] 2.6
    via1 [X 2.75] 10.4
    via1 [X 0.45] 11.2

    # selector gate segments
    rect m2 [X 0.3] 6.47 [X 2.7] 6.83
    rect m2 [X 0.3] 7.07 [X 2.7] 7.43
    if {$sel ne ""} {
        label_on $sel m2 [X 0.4] 6.47 [X 0.6] 6.83
        label_on $sel_b m2 [X 0.4] 7.07 [X 0.6] 7.43
    }
    label_on in_[string index abc $index] m1 [X 5.235] 3.0 [X 5.465] 3.2
    return $o
}

path 0 sel_a sel_a_b
path 1 sel_b sel_b_b
set oc [path 2 "" ""]
set width 29.0
set height 13.85

# vrn and vrp: m2 over each band, joined at the left edge
rect m2 0.9 1.17 [expr {$oc + 0.585}] 1.53
rect m2 0.9 10.22 [expr {$oc + 2.93}] 10.58
rect m1 0.92 1.17 1.18 10.58
via1 1.05 1.35
via1 1.05 10.4
rect m2 1.6 2.42 [expr {$oc + 2.875}] 2.78
rect m2 1.6 11.02 [expr {$oc + 0.63}] 11.38
rect m1 1.62 2.42 1.88 11.38
via1 1.75 2.6
via1 1.75 11.2
label_on vrn m1 0.92 5.0 1.18 5.2
label_on vrp m1 1.62 5.0 1.88 5.2

# hold and hold_b run across every path
# both run past the outer paths, so that every path's in link crosses them alike. The
# selector tracks lie between them: side by side, their coupling skewed the two edges
# against each other and doubled the pedestal's change over level.
rect m2 2.0 5.87 28.2 6.23
rect m2 2.0 7.67 28.2 8.03
label_on hold_b m2 2.0 5.87 2.2 6.23
label_on hold m2 2.0 7.67 2.2 8.03

# path c's selector ties pass vrn: its sel segment to vss, its sel_b segment to vdda
rect m2 [expr {$oc + 2.7}] 6.47 28.6 6.83
rect m2 [expr {$oc + 2.7}] 7.07 28.0 7.43
rect m1 28.3 0.27 28.6 6.83
via1 28.45 6.65
rect m1 27.7 7.07 28.0 13.4
via1 27.85 7.25

# substrate tap along the bottom, vss
box values [um 0.3] [um 0.3] [um 28.5] [um 0.47]
sky130::mvsubconn_draw
box values [um 0.3] [um 0.3] [um 28.5] [um 0.47]
sky130::mcon_draw
rect m1 0.2 0.27 28.6 0.5
label_on vss m1 0.3 0.27 0.6 0.5

# nwell and its tap along the top, vdda
rect nwell 1.7 7.9 28.0 13.85
box values [um 2.2] [um 13.2] [um 27.5] [um 13.37]
paint mvnsc
box values [um 2.08] [um 13.08] [um 27.62] [um 13.49]
paint mvnsd
box values [um 2.12] [um 13.2] [um 27.58] [um 13.37]
paint li
box values [um 2.2] [um 13.2] [um 27.5] [um 13.37]
sky130::mcon_draw
rect m1 2.14 13.17 28.0 13.4
label_on vdda m1 2.3 13.17 2.6 13.4

# capacitor bottom plates: a dummy edge left of path a, as the neighbour's bottom contact,
# and the plates' way down to vss at the left edge
set cap_left [expr {$x0 + $cap_x - $pitch}]
rect m3 0.1 [expr {$cap_y - 3.66}] [expr {$cap_left + 4.39}] [expr {$cap_y + 3.66}]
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
