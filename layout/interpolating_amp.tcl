# interpolating_amp layout from the kit's device generators, written to build/layout/
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/interpolating_amp.tcl

set outdir build/layout
if {[info exists env(LAYOUT_DIR)]} {set outdir $env(LAYOUT_DIR)}
file mkdir $outdir
foreach file [glob -nocomplain $outdir/amp_*.mag $outdir/interpolating_amp.*] {file delete $file}
addpath $outdir

# Device sizes as in the schematic (w and l in um, and mult where the row entries take
# their finger counts from it). Devices drawn together or kept equal share one entry.
set size(MB0)  {w 2 l 4}
set size(MB1)  {w 2 l 4}
set size(MB3)  {w 2 l 8}
set size(MB4)  {w 2 l 4}
set size(MB5)  {w 2 l 16}
set size(MB6)  {w 0.42 l 16}
set size(MB7)  {w 2 l 8}
set size(MB8)  {w 0.42 l 20}
set size(MV)   {w 0.42 l 20}

# followers and their sources, every input alike
set size(MFP)  {w 1.5 l 3}
set size(MSP)  {w 2 l 8}
set size(MFN)  {w 2 l 4}
set size(MSN)  {w 0.5 l 4}

# input pairs (MNI with MNF, MPI with MPF), tails and steering
set size(MNI)  {w 1.5 l 6}
set size(MPI)  {w 8 l 3}
set size(MDN)  {w 2 l 4}
set size(MTN)  {w 2 l 4}
set size(MDP1) {w 2 l 4 mult 2}
set size(MDP2) {w 2 l 4}
set size(MDQ)  {w 4 l 4 mult 2}
set size(MTP)  {w 4 l 4}
set size(MST)  {w 2 l 4 mult 7}
set size(MK)   {w 2 l 16}
set size(MSF)  {w 4 l 0.5}

# force switches between the steering drains, keep-warm sources and tail-mirror diodes
set size(MXFN) {w 1 l 1}
set size(MXFP) {w 1 l 1}
set size(MXRP) {w 1 l 1}
set size(MXRN) {w 1 l 1}
set size(MXKN) {w 1 l 1}
set size(MXKP) {w 1 l 1}

# summing stage and class-AB control
set size(MP1)  {w 2 l 4 mult 9}
set size(MP2)  {w 2 l 4 mult 9}
set size(MPC1) {w 4 l 1}
set size(MPC2) {w 4 l 1}
set size(MFLP) {w 8 l 1}
set size(MABP) {w 8 l 1}
set size(MFLN) {w 4 l 1}
set size(MABN) {w 4 l 1}
set size(MNC1) {w 4 l 1}
set size(MNC2) {w 4 l 1}
set size(MN)   {w 4 l 4}
set size(MQS)  {w 2 l 4.5}
set size(MQN2) {w 2 l 1}
set size(MQN1) {w 1 l 0.5}
set size(MQK)  {w 2 l 9}
set size(MQP2) {w 4 l 1}
set size(MQP1) {w 3 l 0.5}

# output devices, drawn as fingers so that they fit the rows
set size(MOP)  {w 42 l 0.5}
set size(MON)  {w 14 l 0.5}
set fingers(MOP) 12
set fingers(MON) 4

# compensation (CC1, CC2) and midpoint capacitors
set size(CC)   {w 16 l 16} ;# 0.51 pF each: 50 deg through mid-range with vdda low (doc/notes/phase-margin-mid-range.md)
set size(CV)   {w 7 l 7}

# drawing grid and pitches
proc um {value} {return "[expr {round($value * 200) / 200.0}]um"}
proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}
# Vias on a leg (metal1 runs north-south) and a track (metal2 runs east-west), with the
# line-end enclosures along the wire, so that neighbouring tracks keep 0.5 um pitch.
proc via1 {x y} {
    box values [um [expr {$x - 0.13}]] [um [expr {$y - 0.13}]] [um [expr {$x + 0.13}]] [um [expr {$y + 0.13}]]
    paint via1
    box values [um [expr {$x - 0.18}]] [um [expr {$y - 0.13}]] [um [expr {$x + 0.18}]] [um [expr {$y + 0.13}]]
    paint m2
    box values [um [expr {$x - 0.13}]] [um [expr {$y - 0.18}]] [um [expr {$x + 0.13}]] [um [expr {$y + 0.18}]]
    paint m1
}
proc via2 {x y} {
    box values [um [expr {$x - 0.14}]] [um [expr {$y - 0.14}]] [um [expr {$x + 0.14}]] [um [expr {$y + 0.14}]]
    paint via2
    box values [um [expr {$x - 0.19}]] [um [expr {$y - 0.14}]] [um [expr {$x + 0.19}]] [um [expr {$y + 0.14}]]
    paint m2
    box values [um [expr {$x - 0.18}]] [um [expr {$y - 0.2}]] [um [expr {$x + 0.18}]] [um [expr {$y + 0.2}]]
    paint m3
}
proc via3 {x y} {
    box values [um [expr {$x - 0.16}]] [um [expr {$y - 0.16}]] [um [expr {$x + 0.16}]] [um [expr {$y + 0.16}]]
    sky130::via3_draw
}

set track_pitch 0.5
set track_half 0.15
set leg_half 0.13
set spine_half 0.18
set spine_step 0.7
set margin 0.35
set device_gap 0.42
set ring_gap 2.05

# One cell per distinct device drawing. Rows that face down (flip) have their gate
# contacts at the bottom, so gates leave downwards and diffusions upwards.
proc cell {type w l nf ring flip} {
    global outdir cellbox
    set name [string map {. p} "amp_${type}_${w}_${l}_${nf}_${ring}_${flip}"]
    if {[info exists cellbox($name)]} {return $name}
    set kind sky130_fd_pr__${type}fet_g5v0d10v5
    load $name -silent
    box values 0 0 0 0
    sky130::${kind}_draw [dict merge [sky130::${kind}_defaults] \
        [list w $w l $l nf $nf guard $ring topc [expr {!$flip}] botc $flip]]
    select top cell
    set cellbox($name) [lmap v [box values] {expr {$v / 200.0}}]
    save $outdir/$name
    return $name
}

# Each row entry: type, size key, schematic units drawn, fingers, diffusion nets from
# left to right, gate nets, and ring0 or ring1 for a guard ring tied to that diffusion.
# A device with every terminal on one net is a dummy.
proc device_geometry {entry flip} {
    global size
    lassign $entry type key units nf diffs gates option
    set w [dict get $size($key) w]
    set l [dict get $size($key) l]
    set fw [expr {double($w) * $units / $nf}]
    set ring [string match ring* $option]
    set name [cell $type $fw $l $nf $ring $flip]
    set pitch [expr {$l + 0.29}]
    set offset [expr {$type eq "n" ? 0.155 : 0.18}]
    set pad [expr {$type eq "n" ? 0.005 : 0.025}]
    set sign [expr {$flip ? -1 : 1}]
    # diffusion and gate-pad spans, cell origin at 0
    set diff [lsort -real [list [expr {$sign * (-$fw / 2 - $offset)}] [expr {$sign * ($fw / 2 - $offset)}]]]
    set gate [lsort -real [list [expr {$sign * ($fw / 2 + $pad)}] [expr {$sign * ($fw / 2 + $pad + 0.23)}]]]
    set dx {}
    for {set k 0} {$k <= $nf} {incr k} {lappend dx [expr {($k - $nf / 2.0) * $pitch}]}
    set gx {}
    for {set k 0} {$k < $nf} {incr k} {lappend gx [expr {($k - ($nf - 1) / 2.0) * $pitch}]}
    return [list $name $diff $gate $dx $gx $l]
}

# finger lists for devices drawn with shared diffusions
proc mult {key} {return [dict get $::size($key) mult]}
proc alternate {first second count} {
    set out {}
    for {set k 0} {$k <= $count} {incr k} {lappend out [expr {$k % 2 ? $second : $first}]}
    return $out
}

# rows, from the bottom up; n rows get substrate taps at both ends, vdda rows an nwell tap
set rows {}
proc row {flip well entries} {
    global rows
    lappend rows [list $flip $well $entries]
}

proc follower_n {key index nets} {
    set out {}
    foreach net $nets {
        if {$net eq "dummy"} {
            lappend out [list n $key 1 1 {vss vss} {vss}]
        } else {
            lappend out [list n $key 1 1 [list pn_$net [expr {$key eq "MSN" ? "vss" : "vdda"}]] \
                [list [expr {$key eq "MSN" ? "vbn" : ($net eq "f" ? "fb" : "in_$net")}]]]
        }
    }
    return $out
}

# P followers, each in its own well with its body on its source
proc follower_p {nets} {
    set out {}
    foreach net $nets {
        if {$net eq "dummy"} {
            lappend out [list p MFP 1 1 {vdda vdda} {vdda} ring0]
        } else {
            lappend out [list p MFP 1 1 [list np_$net vss] [list [expr {$net eq "f" ? "fb" : "in_$net"}]] ring0]
        }
    }
    return $out
}

# Follower sinks, two rows with one unit for each follower in both, then the N and P
# followers in two rows whose gates face each other across one channel, a column each:
# dummy f a b f f c a f dummy. The followers' sources leave on the far sides of their rows,
# so that the held inputs see only their own columns and the shields between them.
set order {dummy f a b f f c a f dummy}
row 0 sub [follower_n MSN 0 $order]
row 1 sub [follower_n MSN 0 $order]
row 0 sub [follower_n MFN 0 $order]
row 1 ring [follower_p $order]

# N input pairs, 2 x 2 common centroid; each unit pair shares its tail
row 1 sub {
    {n MNI 1 1 {vss vss} {vss}}
    {n MNI 2 2 {trim_p tn1 trim_n} {np_a np_f}}
    {n MNI 2 2 {trim_n tn4 trim_p} {np_f np_c}}
    {n MNI 1 1 {vss vss} {vss}}
    {n MQN2 1 1 {qn vabn} {vabn}}
    {n MQN1 1 1 {vss qn} {qn}}
}
row 0 sub {
    {n MNI 1 1 {vss vss} {vss}}
    {n MNI 2 2 {trim_p tn3 trim_n} {np_b np_f}}
    {n MNI 2 2 {trim_n tn2 trim_p} {np_f np_a}}
    {n MNI 1 1 {vss vss} {vss}}
    {n MB0 1 1 {vbn ibias} {ibias}}
}

# tail mirrors and bias, then the force switches, grouped by gate
row 1 sub {
    {n MDN 4 4 {vss sn vss sn vss} {sn sn sn sn}}
    {n MTN 2 2 {tn1 vss tn2} {sn sn}}
    {n MTN 2 2 {tn3 vss tn4} {sn sn}}
    {n MDP2 1 1 {sq vss} {sp}}
}
row 0 sub [subst {
    {n MDP1 [mult MDP1] [mult MDP1] {[alternate vss sp [mult MDP1]]} {[lrepeat [mult MDP1] sp]}}
    {n MB1 2 2 {vss vbn vss} {vbn vbn}}
    {n MB3 1 1 {vbp vss} {vbn}}
    {n MQK 1 1 {vabp vss} {vbn}}
    {n MB5 1 1 {vbpc vss} {vbn}}
    {n MXKN 1 1 {sn kn} {force_pb}}
    {n MXFN 1 1 {sn df} {force_pb}}
    {n MXFP 1 1 {sp df} {force_p}}
    {n MXRP 1 1 {sp dr} {force_nb}}
    {n MXKP 1 1 {sp kp} {force_nb}}
    {n MXRN 1 1 {sn dr} {force_n}}
}]

# summing stage bottom, class-AB control and output nfet
row 1 sub [subst {
    {n MN 2 2 {gl vss gr} {ll ll}}
    {n MNC1 1 1 {gl ll} {vbnc}}
    {n MNC2 1 1 {gr gn} {vbnc}}
    {n MFLN 1 1 {ll hl} {vabn}}
    {n MABN 1 1 {gn gp} {vabn}}
    {n MON 1 $fingers(MON) {[alternate vss out $fingers(MON)]} {[lrepeat $fingers(MON) gn]}}
    {n MB8 1 1 {vbnc vss} {vbnc}}
}]

# folded-cascode sources and tails in one nwell
row 1 vdda [subst {
    {p MP1 [mult MP1] [mult MP1] {[alternate vdda trim_n [mult MP1]]} {[lrepeat [mult MP1] vbp]}}
    {p MB4 1 1 {vbp vdda} {vbp}}
}]
row 0 vdda [subst {
    {p MP2 [mult MP2] [mult MP2] {[alternate vdda trim_p [mult MP2]]} {[lrepeat [mult MP2] vbp]}}
    {p MQS 1 1 {vabn vdda} {vbp}}
}]
row 1 vdda [subst {
    {p MST [mult MST] [mult MST] {[alternate vdda st [mult MST]]} {[lrepeat [mult MST] vbp]}}
    {p MB7 1 1 {vbnc vdda} {vbp}}
}]
row 0 vdda {
    {p MK 2 2 {kn vdda kp} {vbp vbp}}
    {p MB6 1 1 {vbpc vdda} {vbpc}}
}

# follower sources, two per follower: four rows in mirrored pairs, each row 2 x 2 with a
# dummy at each end
row 1 vdda {
    {p MSP 1 1 {vdda vdda} {vdda}}
    {p MSP 2 2 {np_f vdda np_a} {vbp vbp}}
    {p MSP 2 2 {np_b vdda np_f} {vbp vbp}}
    {p MSP 1 1 {vdda vdda} {vdda}}
}
row 0 vdda {
    {p MSP 1 1 {vdda vdda} {vdda}}
    {p MSP 2 2 {np_f vdda np_c} {vbp vbp}}
    {p MSP 2 2 {np_a vdda np_f} {vbp vbp}}
    {p MSP 1 1 {vdda vdda} {vdda}}
}
row 1 vdda {
    {p MSP 1 1 {vdda vdda} {vdda}}
    {p MSP 2 2 {np_f vdda np_c} {vbp vbp}}
    {p MSP 2 2 {np_a vdda np_f} {vbp vbp}}
    {p MSP 1 1 {vdda vdda} {vdda}}
}
row 0 vdda {
    {p MSP 1 1 {vdda vdda} {vdda}}
    {p MSP 2 2 {np_f vdda np_a} {vbp vbp}}
    {p MSP 2 2 {np_b vdda np_f} {vbp vbp}}
    {p MSP 1 1 {vdda vdda} {vdda}}
}

row 1 vdda [subst {
    {p MDQ [mult MDQ] [mult MDQ] {[alternate vdda sq [mult MDQ]]} {[lrepeat [mult MDQ] sq]}}
    {p MTP 2 2 {tp1 vdda tp2} {sq sq}}
    {p MTP 2 2 {tp3 vdda tp4} {sq sq}}
    {p MPC1 1 1 {trim_n hl} {vbpc}}
    {p MPC2 1 1 {trim_p gp} {vbpc}}
    {p MQP2 1 1 {qp vabp} {vabp}}
    {p MQP1 1 1 {vdda qp} {qp}}
}]
row 0 vdda [subst {
    {p MOP 1 $fingers(MOP) {[alternate vdda out $fingers(MOP)]} {[lrepeat $fingers(MOP) gp]}}
    {p MFLP 1 2 {hl ll hl} {vabp vabp}}
    {p MABP 1 2 {gp gn gp} {vabp vabp}}
}]

# P input pairs, one well per unit pair on its tail, each unit as two 4 um fingers
# around the tail (input, feedback, feedback, input)
row 1 ring {
    {p MPI 1 2 {vdda vdda vdda} {vdda vdda} ring0}
    {p MPI 2 4 {gr tp1 gl tp1 gr} {pn_a pn_f pn_f pn_a} ring1}
    {p MPI 2 4 {gl tp4 gr tp4 gl} {pn_f pn_c pn_c pn_f} ring1}
    {p MPI 1 2 {vdda vdda vdda} {vdda vdda} ring0}
}
row 0 ring {
    {p MPI 1 2 {vdda vdda vdda} {vdda vdda} ring0}
    {p MPI 2 4 {gr tp3 gl tp3 gr} {pn_b pn_f pn_f pn_b} ring1}
    {p MPI 2 4 {gl tp2 gr tp2 gl} {pn_f pn_a pn_a pn_f} ring1}
    {p MPI 1 2 {vdda vdda vdda} {vdda vdda} ring0}
}

# midpoint diodes around the steering pair, each in its own well
row 0 ring {
    {p MV 1 1 {vmid vss} {vss} ring0}
    {p MSF 2 4 {df st dr st df} {fb vmid vmid fb} ring1}
    {p MV 1 1 {vdda vmid} {vmid} ring0}
}

# MIM capacitors over the rows: size key, bottom-plate net and the channel under the
# plate's contact edge, top-plate net and the channel that it drops to (- where the top
# plate is joined by hand), left edge, and the lowest and highest channel that the plates
# may cover
set caps {
    {cc1 CC trim_p 18 out 18 34 14 19}
    {cc2 CC gr 9 out 9 34 7 11}
    {cv CV vss 21 vmid - 66 20 22}
}

# The follower rows (2 and 3) are placed on the P followers' pitch, so that each N
# follower sits under its P twin and one metal1 column joins their gates. The 0.8 um offset
# keeps the P followers' source legs clear of the N pairs' gate legs in the channel above.
set column_channel 3
set column_rows {2 3}
set column_height 7.2
set column_offset 0.8
lassign [device_geometry {p MFP 1 1 {vdda vdda} {vdda} ring0} 1] column_cell
lassign $cellbox($column_cell) column_x1 - column_x2
set column_pitch [expr {$column_x2 - $column_x1 + $ring_gap}]

# placement in x, rows aligned on the diffusion edge that faces their channel
set legs {}
set columns {}
set placed {}
set row_index 0
foreach spec $rows {
    lassign $spec flip well entries
    set x 0
    set entry_index 0
    set previous ""
    set low 1e9
    set high -1e9
    set first_edge ""
    set last_edge ""
    foreach entry $entries {
        lassign [device_geometry $entry $flip] name diff gate dx gx l
        lassign $entry type key units nf diffs gates option
        lassign $cellbox($name) bx1 by1 bx2 by2
        set ring [string match ring* $option]
        set oy [expr {$flip ? -[lindex $diff 1] : -[lindex $diff 0]}]
        if {$ring} {
            set left $bx1
            set right $bx2
            set gap $ring_gap
        } else {
            set left [expr {[lindex $dx 0] - 0.145}]
            set right [expr {[lindex $dx end] + 0.145}]
            set gap $device_gap
        }
        if {$previous ne ""} {set x [expr {$x + $gap}]}
        set ox [expr {$x - $left}]
        if {$row_index in $column_rows} {
            set ox [expr {$column_offset + $entry_index * $column_pitch - $column_x1}]
        }
        incr entry_index
        set x [expr {$ox + $right}]
        set previous $name
        if {$first_edge eq ""} {set first_edge [expr {$ox + [lindex $dx 0] - 0.145}]}
        set last_edge [expr {$ox + [lindex $dx end] + 0.145}]
        set low [expr {min($low, $by1 + $oy)}]
        set high [expr {max($high, $by2 + $oy)}]
        set dlo [expr {[lindex $diff 0] + $oy}]
        set dhi [expr {[lindex $diff 1] + $oy}]
        set dummy [expr {[llength [lsort -unique [concat $diffs $gates]]] == 1}]
        lappend placed [list $row_index $name $ox $oy $entry $dx $gx $diff $gate $dummy $l]

        # diffusion legs leave on the aligned edge, gate legs on the other side
        set sd_channel [expr {$flip ? $row_index + 1 : $row_index}]
        set sd_dir [expr {$flip ? 1 : -1}]
        set sd_edge [expr {$flip ? $dhi : $dlo}]
        set seen {}
        foreach net $diffs xd $dx {
            if {$dummy && [llength $seen]} {break}
            lappend seen $net
            lappend legs [list $net [expr {$ox + $xd}] $sd_edge $sd_dir $sd_channel $row_index]
        }
        if {!$dummy} {
            set g_edge [expr {$flip ? [lindex $gate 0] + $oy : [lindex $gate 1] + $oy}]
            set g_channel [expr {$flip ? $row_index : $row_index + 1}]
            foreach net $gates xg $gx {
                if {$g_channel == $column_channel} {
                    lappend columns [list $net [expr {$ox + $xg}] $g_edge $row_index]
                } else {
                    lappend legs [list $net [expr {$ox + $xg}] $g_edge [expr {-$sd_dir}] $g_channel $row_index]
                }
            }
        }
    }

    # taps: substrate at both ends of an n row, nwell at the left end of a vdda row
    set taps {}
    if {$well eq "sub"} {
        set taps [list [expr {$first_edge - 0.71}] [expr {$last_edge + 0.71}]]
        set tap_net vss
    } elseif {$well eq "vdda"} {
        set taps [list [expr {$first_edge - 0.71}]]
        set tap_net vdda
    }
    set row_taps($row_index) {}
    foreach tx $taps {
        set sd_channel [expr {$flip ? $row_index + 1 : $row_index}]
        set sd_dir [expr {$flip ? 1 : -1}]
        set span [expr {$flip ? {-0.8 0} : {0 0.8}}]
        lappend row_taps($row_index) [list $tx $span $tap_net]
        lappend legs [list $tap_net $tx 0 $sd_dir $sd_channel $row_index]
        set low [expr {min($low, $flip ? -0.9 : -0.1)}]
        set high [expr {max($high, $flip ? 0.1 : 0.9)}]
    }
    set row_extent($row_index) [list $low $high]
    set row_left($row_index) [expr {[llength $taps] ? [lindex $taps 0] - 0.3 : 0}]
    set row_right($row_index) $x
    incr row_index
}
set row_count $row_index

# Each feedback column rises on metal3 over the P followers to a track in the channel
# above, so that no feedback track runs in the channel of the held inputs.
set risers {}
foreach column [lsort -unique -index 1 -real [lsearch -all -inline -index 0 $columns fb]] {
    set x [lindex $column 1]
    lappend risers $x
    lappend legs [list fb $x 0 0 [expr {$column_channel + 1}] cap]
}

# capacitor terminals: the bottom plate's contact edge and the top plate's drop to its track
foreach cap $caps {
    lassign $cap cap_name key bottom_net bottom_channel top_net top_channel cap_left
    set half [expr {[dict get $size($key) w] / 2.0}]
    set cap_origin($cap_name) [expr {$cap_left + $half + 3.3}]
    lappend legs [list $bottom_net [expr {$cap_origin($cap_name) + $half + 0.6}] 0 0 $bottom_channel cap]
    if {$top_channel eq "-"} continue
    lappend legs [list $top_net [expr {$cap_origin($cap_name) - $half - 2.5}] 0 0 $top_channel cap]
}

# vmid is drawn by hand at the top edge, so its legs stay out of the channels
set legs [lsearch -all -inline -not -index 0 $legs vmid]

# nets in each channel, by the side they reach it from
for {set c 0} {$c <= $row_count} {incr c} {
    set from_below($c) {}
    set from_above($c) {}
    set from_cap($c) {}
}
foreach leg $legs {
    lassign $leg net x edge dir channel
    if {$dir > 0} {lappend from_below($channel) $net}
    if {$dir < 0} {lappend from_above($channel) $net}
    if {$dir == 0} {lappend from_cap($channel) $net}
    if {![info exists net_channels($net)]} {
        set net_channels($net) {}
        set net_x($net) $x
    }
    lappend net_channels($net) $channel
    lappend track_xs($channel,$net) $x
}

# capacitor cells, and the channels that their plates cover
set blocks {}
foreach cap $caps {
    lassign $cap cap_name key bottom_net bottom_channel top_net top_channel cap_left low high
    set side [dict get $size($key) w]
    load amp_$cap_name -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $side l $side]]
    select top cell
    set cellbox(amp_$cap_name) [lmap v [box values] {expr {$v / 200.0}}]
    save $outdir/amp_$cap_name
    lassign $cellbox(amp_$cap_name) bx1 by1 bx2 by2
    lappend blocks [list [expr {$cap_origin($cap_name) + $bx1}] [expr {$cap_origin($cap_name) + $bx2}] $low $high $cap_name]
}

# Metal3 spines join a net's tracks in different channels. Each takes the first free
# column next to the net's first leg, clear of other spines over the same channels and
# of the capacitor plates.
set spines {}
foreach cap $caps {
    lassign $cap cap_name key bottom_net bottom_channel top_net top_channel
    set half [expr {[dict get $size($key) w] / 2.0}]
    if {$top_channel eq "-"} continue
    lappend spines [list $top_net [expr {$cap_origin($cap_name) - $half - 2.5}] $top_channel $top_channel]
}
foreach x $risers {lappend spines [list fb $x $column_channel [expr {$column_channel + 1}]]}

# no spine crosses the input lines
set input_x [lindex [lsort -real [lmap column $columns {
    expr {[string match in_* [lindex $column 0]] ? [lindex $column 1] : 1e9}
}]] 0]
lappend blocks [list [expr {$input_x - 4.5}] 1e4 $column_channel $column_channel inputs]

proc spine_free {net x low high} {
    global spines blocks spine_half
    foreach spine $spines {
        lassign $spine other sx slow shigh
        if {$other eq $net} continue
        if {abs($sx - $x) < 2 * $spine_half + 0.3 && $low <= $shigh && $slow <= $high} {return 0}
    }
    foreach block $blocks {
        lassign $block bx1 bx2 blow bhigh
        if {$x + $spine_half + 1.2 > $bx1 && $x - $spine_half - 1.2 < $bx2 && $low <= $bhigh && $blow <= $high} {return 0}
    }
    return 1
}
foreach net [lsort [array names net_channels]] {
    set channels [lsort -integer -unique $net_channels($net)]
    if {[llength $channels] < 2} continue
    set low [lindex $channels 0]
    set high [lindex $channels end]
    set found ""
    for {set step 0} {$step < 400} {incr step} {
        set offset [expr {(($step + 1) / 2) * $spine_step * ($step % 2 ? 1 : -1)}]
        set x [expr {$net_x($net) + $offset}]
        if {[spine_free $net $x $low $high]} {set found $x; break}
    }
    if {$found eq ""} {error "no column for the $net spine"}
    lappend spines [list $net $found $low $high]
    set spine_x($net) $found
    foreach c $channels {lappend track_xs($c,$net) $found}
}

# Tracks: nets that reach a channel only from below sit lowest, those from both sides
# next, then those from above. Within each group, nets whose spans do not overlap share
# a track, filled from the left.
for {set c 0} {$c <= $row_count} {incr c} {
    set below [lsort -unique $from_below($c)]
    set above [lsort -unique $from_above($c)]
    set groups [list {} {} {} {}]
    foreach net [lsort -unique [concat $below $above $from_cap($c)]] {
        if {$net in $below && $net ni $above} {
            set group 0
        } elseif {$net in $below} {
            set group 1
        } elseif {$net in $above} {
            set group 2
        } else {
            set group 3
        }
        set xs [lsort -real $track_xs($c,$net)]
        lset groups $group [concat [lindex $groups $group] [list [list [lindex $xs 0] [lindex $xs end] $net]]]
    }
    set count 0
    foreach group $groups {
        set ends {}
        foreach span [lsort -real -index 0 $group] {
            lassign $span x1 x2 net
            set index -1
            for {set k 0} {$k < [llength $ends]} {incr k} {
                if {[lindex $ends $k] + 0.9 < $x1} {set index $k; break}
            }
            if {$index < 0} {
                lappend ends $x2
                set index [expr {[llength $ends] - 1}]
            } else {
                lset ends $index $x2
            }
            set track_index($c,$net) [expr {$count + $index}]
        }
        incr count [llength $ends]
    }
    set track_count($c) $count
}

# rows and channels stacked from the bottom
proc well_of {row} {
    global rows
    if {$row < 0 || $row >= [llength $rows]} {return none}
    return [lindex $rows $row 1]
}
set y 0
for {set c 0} {$c <= $row_count} {incr c} {
    set height [expr {2 * ($margin + $track_half) + max(0, $track_count($c) - 1) * $track_pitch}]
    set wells [lsort [list [well_of [expr {$c - 1}]] [well_of $c]]]
    if {$wells eq {ring ring}} {set height [expr {max($height, $ring_gap + 0.1)}]}
    if {$wells eq {ring vdda}} {set height [expr {max($height, $ring_gap + 0.5)}]}
    if {$wells eq {sub vdda}} {set height [expr {max($height, 1.3)}]}
    if {$c == $column_channel} {set height $column_height}
    set channel_base($c) $y
    foreach key [array names track_index $c,*] {
        set track_y($key) [expr {$y + $margin + $track_half + $track_index($key) * $track_pitch}]
    }
    set y [expr {$y + $height}]
    if {$c < $row_count} {
        lassign $row_extent($c) low high
        set row_y($c) [expr {$y - $low}]
        set y [expr {$row_y($c) + $high}]
    }
}
set block_top $y

# each capacitor is centred on its bottom-plate track; its plates must lie within the
# channels that the spines were kept out of
foreach cap $caps {
    lassign $cap cap_name key bottom_net bottom_channel top_net top_channel cap_left low high
    set cap_y($cap_name) $track_y($bottom_channel,$bottom_net)
    lassign $cellbox(amp_$cap_name) bx1 by1 bx2 by2
    set top [expr {$high < $row_count ? $row_y($high) + [lindex $row_extent($high) 0] : $block_top}]
    if {$cap_y($cap_name) + $by1 - 1.2 < $channel_base($low) || $cap_y($cap_name) + $by2 + 1.2 > $top} {
        error "capacitor $cap_name reaches beyond channels $low to $high"
    }
}

# leg clearance in every channel
set conflicts 0
set spans {}
foreach leg $legs {
    lassign $leg net x edge dir channel row
    if {$row eq "cap"} continue
    set ty $track_y($channel,$net)
    set e [expr {$row_y($row) + $edge}]
    lappend spans [list $net $x [expr {min($e, $ty) - 0.13}] [expr {max($e, $ty) + 0.13}] $channel]
}
foreach a $spans {
    lassign $a net1 x1 ya1 yb1 c1
    foreach b $spans {
        lassign $b net2 x2 ya2 yb2 c2
        if {$c1 != $c2 || $net1 eq $net2 || $x1 > $x2} continue
        if {abs($x1 - $x2) < 0.4 && $ya1 < $yb2 + 0.14 && $ya2 < $yb1 + 0.14} {
            puts "leg conflict in channel $c1: $net1 at $x1 and $net2 at $x2"
            incr conflicts
        }
    }
}
if {$conflicts} {error "$conflicts leg conflicts"}

# drawing
load amp_cells -silent
box values 0 0 0 0
proc place {name x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $name child 0 0
}
foreach item $placed {
    lassign $item row name ox oy entry dx gx diff gate dummy l
    lassign $entry type key units nf diffs gates option
    set x0 $ox
    set y0 [expr {$row_y($row) + $oy}]
    place $name $x0 $y0
    set flip [lindex $rows $row 0]
    set dlo [expr {$y0 + [lindex $diff 0]}]
    set dhi [expr {$y0 + [lindex $diff 1]}]

    # dummies: gate pad joined to the diffusions
    if {$dummy} {
        set xa [expr {$x0 + [lindex $dx 0] - 0.115}]
        set xb [expr {$x0 + [lindex $dx end] + 0.115}]
        if {$flip} {
            rect m1 $xa [expr {$y0 + [lindex $gate 0]}] $xb $dhi
        } else {
            rect m1 $xa $dlo $xb [expr {$y0 + [lindex $gate 1]}]
        }
    }

    # body ties from the source contact to the guard ring
    if {$option eq "ring0"} {
        set xd [expr {$x0 + [lindex $dx 0]}]
        set ym [expr {($dlo + $dhi) / 2}]
        rect li [expr {$xd - 0.755}] [expr {$ym - 0.085}] [expr {$xd + 0.085}] [expr {$ym + 0.085}]
    } elseif {$option eq "ring1"} {
        set xd [expr {$x0 + [lindex $dx 1]}]
        if {$flip} {
            rect li [expr {$xd - 0.085}] [expr {$dhi - 0.3}] [expr {$xd + 0.085}] [expr {$dhi + 0.74}]
        } else {
            rect li [expr {$xd - 0.085}] [expr {$dlo - 0.74}] [expr {$xd + 0.085}] [expr {$dlo + 0.3}]
        }
    }
}

# taps
for {set row 0} {$row < $row_count} {incr row} {
    foreach tap $row_taps($row) {
        lassign $tap tx span net
        set ya [expr {$row_y($row) + [lindex $span 0]}]
        set yb [expr {$row_y($row) + [lindex $span 1]}]
        box values [um $tx] [um [expr {($ya + $yb) / 2}]] [um $tx] [um [expr {($ya + $yb) / 2}]]
        if {$net eq "vss"} {
            sky130::draw_contact 0 [expr {$yb - $ya - 0.24}] 0.12 0.08 0.17 mvpsd mvpsc li vert
        } else {
            sky130::draw_contact 0 [expr {$yb - $ya - 0.24}] 0.12 0.08 0.17 mvnsd mvnsc li vert
        }
        rect mcon [expr {$tx - 0.085}] [expr {$ya + 0.12}] [expr {$tx + 0.085}] [expr {$yb - 0.12}]
        rect m1 [expr {$tx - 0.115}] $ya [expr {$tx + 0.115}] $yb
    }
}

# Tap strips run along the middle of every channel inside one well, under the tracks,
# so that no diffusion is more than 15 um from a tap (LU.2, LU.3). Each joins the row
# tap above it on local interconnect.
for {set c 0} {$c < $row_count} {incr c} {
    set well [well_of $c]
    if {$well ni {sub vdda}} continue
    if {$c > 0 && [well_of [expr {$c - 1}]] ne $well} continue
    lassign [lindex $row_taps($c) 0] tx span net
    set ym [expr {$channel_base($c) + ($row_y($c) + [lindex $row_extent($c) 0] - $channel_base($c)) / 2}]
    set xa [expr {$tx - 0.2}]
    set xb $row_right($c)
    if {$c > 0} {set xb [expr {max($xb, $row_right([expr {$c - 1}]))}]}
    box values [um [expr {($xa + $xb) / 2}]] [um $ym] [um [expr {($xa + $xb) / 2}]] [um $ym]
    if {$well eq "sub"} {
        sky130::draw_contact [expr {$xb - $xa}] 0 0.12 0.08 0.17 mvpsd mvpsc li horz
    } else {
        sky130::draw_contact [expr {$xb - $xa}] 0 0.12 0.08 0.17 mvnsd mvnsc li horz
    }
    rect li [expr {$tx - 0.085}] $ym [expr {$tx + 0.085}] [expr {$row_y($c) + [lindex $span 0] + 0.4}]
}

# legs
foreach leg $legs {
    lassign $leg net x edge dir channel row
    set ty $track_y($channel,$net)
    if {$row eq "cap"} continue
    set e [expr {$row_y($row) + $edge}]
    if {$dir > 0} {
        rect m1 [expr {$x - $leg_half}] [expr {$e - 0.1}] [expr {$x + $leg_half}] [expr {$ty + 0.13}]
    } else {
        rect m1 [expr {$x - $leg_half}] [expr {$ty - 0.13}] [expr {$x + $leg_half}] [expr {$e + 0.1}]
    }
    via1 $x $ty
}

# tracks
foreach key [array names track_xs] {
    lassign [split $key ,] channel net
    set xs [lsort -real $track_xs($key)]
    set ty $track_y($channel,$net)
    rect m2 [expr {[lindex $xs 0] - 0.2}] [expr {$ty - $track_half}] [expr {[lindex $xs end] + 0.2}] [expr {$ty + $track_half}]
}

# spines
foreach spine $spines {
    lassign $spine net x low high
    if {![info exists spine_x($net)] || $spine_x($net) != $x} continue
    set y1 [expr {$track_y($low,$net) - 0.2}]
    set y2 [expr {$track_y($high,$net) + 0.2}]
    rect m3 [expr {$x - $spine_half}] $y1 [expr {$x + $spine_half}] $y2
    foreach c [lsort -integer -unique $net_channels($net)] {via2 $x $track_y($c,$net)}
}

# Follower gate channel. From the bottom: a vss line, then the in_a, in_b and in_c lines on
# metal3 with vss lines between them, and the feedback vias at the top under the risers.
set y0 $channel_base($column_channel)
set x_end -1e9
for {set row 0} {$row < $row_count} {incr row} {set x_end [expr {max($x_end, $row_right($row) + 2.5)}]}
set line_y(in_a) [expr {$y0 + 1.6}]
set line_y(in_b) [expr {$y0 + 3.2}]
set line_y(in_c) [expr {$y0 + 4.8}]
set riser_y [expr {$y0 + 6.4}]
set shield_x [expr {$input_x - 1.2}]

foreach x [lsort -real -unique [lmap column $columns {lindex $column 1}]] {
    set ends {}
    foreach column $columns {
        lassign $column net cx edge row
        if {$cx == $x} {lappend ends [expr {$row_y($row) + $edge}]}
    }
    rect m1 [expr {$x - $leg_half}] [expr {[tcl::mathfunc::min {*}$ends] - 0.1}] \
        [expr {$x + $leg_half}] [expr {[tcl::mathfunc::max {*}$ends] + 0.1}]
}

# A vss metal2 plane covers both follower rows and the channel, with holes at the input and
# feedback vias, and vss metal1 fences stand between every two columns. The held inputs then
# face only vss, apart from their own followers.
set plane_x [expr {$column_offset - $column_x1 + $column_pitch / 2 - 0.5}]
set fence_low [expr {$row_y(2) + [lindex $row_extent(2) 0] + 0.2}]
set fence_high [expr {$row_y(3) + [lindex $row_extent(3) 1] - 0.2}]
rect m2 $plane_x $fence_low $x_end $fence_high
for {set k 0} {$k < [llength $order] - 1} {incr k} {
    set x [expr {$column_offset - $column_x1 + ($k + 0.5) * $column_pitch}]
    rect m1 [expr {$x - 0.15}] $fence_low [expr {$x + 0.15}] $fence_high
    foreach offset {0.8 3.2 5.5} {via1 $x [expr {$y0 + $offset}]}
}
set input_vias {}
foreach column [lsort -unique -index 1 -real $columns] {
    lassign $column net x
    if {[string match in_* $net]} {
        lappend input_vias [list $net $x]
        set y $line_y($net)
        box values [um [expr {$x - 0.55}]] [um [expr {$y - 0.5}]] [um [expr {$x + 0.55}]] [um [expr {$y + 0.5}]]
        erase m2
    }
}
foreach x $risers {
    box values [um [expr {$x - 0.55}]] [um [expr {$riser_y - 0.5}]] [um [expr {$x + 0.55}]] [um [expr {$riser_y + 0.5}]]
    erase m2
}
foreach via $input_vias {
    lassign $via net x
    set y $line_y($net)
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via1 $x $y
    via2 $x $y
    if {![info exists line_x($net)] || $x < $line_x($net)} {set line_x($net) $x}
}
foreach net {in_a in_b in_c} {
    rect m3 [expr {$line_x($net) - 0.2}] [expr {$line_y($net) - 0.2}] $x_end [expr {$line_y($net) + 0.2}]
}
rect m3 [expr {$shield_x - 0.2}] [expr {$y0 + 0.6}] [expr {$shield_x + 0.2}] [expr {$y0 + 5.8}]
foreach offset {0.8 2.4 4.0 5.6} {
    set y [expr {$y0 + $offset}]
    rect m3 $shield_x [expr {$y - 0.2}] $x_end [expr {$y + 0.2}]
    via2 [expr {$shield_x + 0.3}] $y
    via2 [expr {$x_end - 0.4}] $y
}

# plane tied to the N followers' right substrate tap
lassign [lindex $row_taps(2) end] tap_x tap_span
rect m1 [expr {$tap_x - 0.115}] [expr {$row_y(2) + [lindex $tap_span 1] - 0.1}] [expr {$tap_x + 0.115}] [expr {$y0 + 5.8}]
foreach offset {0.8 3.2 5.5} {via1 $tap_x [expr {$y0 + $offset}]}

foreach x $risers {
    set y [expr {$track_y([expr {$column_channel + 1}],fb)}]
    rect m2 [expr {$x - 0.2}] [expr {$riser_y - 0.2}] [expr {$x + 0.2}] [expr {$riser_y + 0.2}]
    via1 $x $riser_y
    via2 $x $riser_y
    rect m3 [expr {$x - $spine_half}] [expr {$riser_y - 0.2}] [expr {$x + $spine_half}] [expr {$y + 0.2}]
    via2 $x $y
}

# capacitors: bottom plate down to its track at the contact edge, top plate over to out
foreach cap $caps {
    lassign $cap cap_name key bottom_net bottom_channel top_net top_channel
    set half [expr {[dict get $size($key) w] / 2.0}]
    place amp_$cap_name $cap_origin($cap_name) $cap_y($cap_name)
    via2 [expr {$cap_origin($cap_name) + $half + 0.6}] $cap_y($cap_name)
    if {$top_channel eq "-"} continue
    set x [expr {$cap_origin($cap_name) - $half - 2.5}]
    set y $track_y($top_channel,$top_net)
    via2 $x $y
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    via3 $x $y
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$cap_origin($cap_name) - $half + 0.2}] [expr {$y + 0.2}]
}

# Midpoint node. Every vmid terminal sits in the top row, and they join on one metal4
# line above the top track, over a vss metal3 shield, so that vmid runs beside no moving
# net. The lower diode's body and source are on its guard ring, which is tapped on its top
# side, and the upper diode's drain is strapped to its own gate bar.
set top_row [expr {$row_count - 1}]
set mid_y [expr {$block_top - $margin - $track_half + 0.7}]
proc via_stack {x y} {
    via1 $x $y
    via2 $x $y
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    via3 $x $y
}
set mid_xs {}
set stack_xs {}
foreach item $placed {
    lassign $item row name ox oy entry dx gx diff gate
    lassign $entry type key units nf diffs gates
    if {$row != $top_row || "vmid" ni [concat $diffs $gates]} continue
    set y0 [expr {$row_y($row) + $oy}]
    set gate_low [expr {$y0 + [lindex $gate 0]}]
    set gate_high [expr {$y0 + [lindex $gate 1]}]
    if {"vmid" ni $gates} {
        lassign $cellbox($name) bx1 by1 bx2 by2
        set x [expr {$ox + $bx2 / 2}]
        set y [expr {$y0 + $by2 - 0.475}]
        rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        rect m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$mid_y + 0.18}]
        via_stack $x $mid_y
        lappend stack_xs $x
    } elseif {"vmid" in $diffs} {
        set xd [expr {$ox + [lindex $dx [lsearch $diffs vmid]]}]
        set side [expr {$xd > $ox ? -1 : 1}]
        rect m1 [expr {$xd - $leg_half}] [expr {$y0 + [lindex $diff 1] - 0.1}] [expr {$xd + $leg_half}] $gate_high
        rect m1 [expr {min($xd, $xd + $side * 0.5)}] $gate_low [expr {max($xd, $xd + $side * 0.5)}] $gate_high
        set x $ox
        rect m1 [expr {$x - $leg_half}] [expr {$gate_high - 0.1}] [expr {$x + $leg_half}] [expr {$mid_y + 0.18}]
        via_stack $x $mid_y
        lappend stack_xs $x
    } else {
        # Steering gates, joined across their pads. The stack sits on the pad farther from
        # the feedback spine and rises past the feedback track on metal4.
        set xs [lmap net $gates xg $gx {if {$net ne "vmid"} continue; expr {$ox + $xg}}]
        set x [lindex $xs end]
        set y [expr {$gate_low + 0.18}]
        rect m1 [expr {[lindex $xs 0] - 0.23}] $gate_low [expr {$x + 0.23}] $gate_high
        rect m1 [expr {$x - 0.23}] $gate_low [expr {$x + 0.23}] [expr {$y + 0.18}]
        via_stack $x $y
        rect m4 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $mid_y
        set shield_low [expr {$y + 0.55}]
        set shield_tie [expr {$ox + [lindex $cellbox($name) 0] - $ring_gap / 2}]
    }
    lappend mid_xs $x
}

# top plate of the midpoint capacitor, straight down from the line at its far side
foreach cap $caps {
    lassign $cap cap_name key bottom_net bottom_channel top_net top_channel
    if {$top_net ne "vmid"} continue
    set half [expr {[dict get $size($key) w] / 2.0}]
    set x [expr {$cap_origin($cap_name) + $half - 1}]
    rect m4 [expr {$x - 0.2}] [expr {$cap_y($cap_name) + $half - 0.4}] [expr {$x + 0.2}] $mid_y
    lappend mid_xs $x
}
set mid_xs [lsort -real $mid_xs]
rect m4 [expr {[lindex $mid_xs 0] - 0.2}] [expr {$mid_y - 0.2}] [expr {[lindex $mid_xs end] + 0.2}] [expr {$mid_y + 0.2}]

# vss under the top row: li and metal2 along the row, metal1 between the legs
set y [expr {$row_y($top_row) + [lindex $row_extent($top_row) 0]}]
rect li $row_left($top_row) [expr {$y - 0.085}] $row_right($top_row) [expr {$y + 0.085}]
rect m2 $row_left($top_row) [expr {$y - 0.15}] $row_right($top_row) [expr {$y + 0.15}]
set cuts {}
foreach leg $legs {
    lassign $leg net x edge dir channel row
    if {$row ne $top_row || $dir >= 0 || $net eq "vss"} continue
    lappend cuts $x
}
set start $row_left($top_row)
foreach x [concat [lsort -real $cuts] [expr {$row_right($top_row) + 0.43}]] {
    set end [expr {$x - 0.43}]
    if {$end - $start > 1} {
        rect m1 $start [expr {$y - 0.15}] $end [expr {$y + 0.15}]
        set xm [expr {($start + $end) / 2}]
        rect mcon [expr {$xm - 0.085}] [expr {$y - 0.085}] [expr {$xm + 0.085}] [expr {$y + 0.085}]
        via1 $xm $y
    }
    set start [expr {$x + 0.43}]
}

# Between the diode taps, vss metal3 lies under the line and reaches down over the top
# track and the steering pair, except around the feedback spine. It drops to the strip in
# the well gap left of the steering pair, where a vss li fence parts the two wells.
set x1 [expr {[lindex [lsort -real $stack_xs] 0] + 0.55}]
set x2 [expr {[lindex [lsort -real $stack_xs] end] - 0.55}]
rect m3 $x1 [expr {$mid_y - 0.2}] $x2 [expr {$mid_y + 0.2}]
set start $x1
foreach spine $spines {
    lassign $spine net x - high
    if {$high != $row_count || $x < $x1 || $x > $x2} continue
    rect m3 $start $shield_low [expr {$x - $spine_half - 0.3}] $mid_y
    set start [expr {$x + $spine_half + 0.3}]
}
rect m3 $start $shield_low $x2 $mid_y
rect m3 [expr {$shield_tie - 0.2}] [expr {$y - 0.2}] [expr {$shield_tie + 0.2}] $mid_y
via2 $shield_tie $y
rect li [expr {$shield_tie - 0.085}] $y [expr {$shield_tie + 0.085}] \
    [expr {$row_y($top_row) + [lindex $row_extent($top_row) 1]}]

# one nwell over the vdda rows
set low 1e9
set high -1e9
set left 1e9
set right -1e9
for {set row 0} {$row < $row_count} {incr row} {
    if {[well_of $row] ne "vdda"} continue
    lassign $row_extent($row) a b
    set low [expr {min($low, $row_y($row) + $a)}]
    set high [expr {max($high, $row_y($row) + $b)}]
    set left [expr {min($left, $row_left($row))}]
    set right [expr {max($right, $row_right($row))}]
}
rect nwell [expr {$left - 0.5}] [expr {$low - 0.2}] [expr {$right + 0.5}] [expr {$high + 0.2}]

# ports, in the schematic's order, on the spine where there is one
set ports {in_a in_b in_c fb out trim_p trim_n ibias vbn force_n force_nb force_p force_pb vdda vss}
set number 1
foreach net $ports {
    if {[info exists line_y($net)]} {
        box values [um [expr {$x_end - 0.45}]] [um [expr {$line_y($net) - 0.15}]] [um [expr {$x_end - 0.15}]] [um [expr {$line_y($net) + 0.15}]]
        label $net c m3
    } elseif {[info exists spine_x($net)]} {
        set x $spine_x($net)
        set c [lindex [lsort -integer $net_channels($net)] 0]
        set y $track_y($c,$net)
        box values [um [expr {$x - $spine_half}]] [um [expr {$y - 0.15}]] [um [expr {$x + $spine_half}]] [um [expr {$y + 0.15}]]
        label $net c m3
    } else {
        set c [lindex $net_channels($net) 0]
        set x [lindex $track_xs($c,$net) 0]
        set y $track_y($c,$net)
        box values [um [expr {$x - 0.15}]] [um [expr {$y - 0.15}]] [um [expr {$x + 0.15}]] [um [expr {$y + 0.15}]]
        label $net c m2
    }
    port make $number
    incr number
}

# one flat cell
select top cell
flatten interpolating_amp
load interpolating_amp
select top cell
set width [magic::i2u [box width]]
set height [magic::i2u [box height]]
puts [format "interpolating_amp drawn area: %.2f x %.2f um = %.0f um2" $width $height [expr {$width * $height}]]
drc check
drc catchup
puts "magic drc: [drc list count total]"
foreach {why boxes} [drc listall why] {
    puts "  $why: [llength $boxes], first at [lmap v [lindex $boxes 0] {expr {$v / 200.0}}]"
}
gds write $outdir/interpolating_amp.gds
save $outdir/interpolating_amp
foreach file [glob -nocomplain $outdir/amp_*.mag] {file delete $file}
quit -noprompt
