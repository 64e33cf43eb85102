# trim_dac layout from the kit's device generators, written to build/layout/trim_dac.mag and .gds
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/trim_dac.tcl

set outdir build/layout
if {[info exists env(LAYOUT_DIR)]} {set outdir $env(LAYOUT_DIR)}
file mkdir $outdir
addpath $outdir

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# minimum via1 and via2 centred on (x, y)
proc via1 {x y} {
    box values [expr {$x - 0.13}]um [expr {$y - 0.13}]um [expr {$x + 0.13}]um [expr {$y + 0.13}]um
    sky130::via1_draw
}

proc via2 {x y} {
    box values [expr {$x - 0.14}]um [expr {$y - 0.14}]um [expr {$x + 0.14}]um [expr {$y + 0.14}]um
    sky130::via2_draw
}

proc device {name kind params} {
    global outdir
    load $name -silent
    box values 0 0 0 0
    sky130::${kind}_draw [dict merge [sky130::${kind}_defaults] $params]
    save $outdir/$name
}

proc place {name x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $name child 0 0
}

proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# devices
set nfet sky130_fd_pr__nfet_g5v0d10v5
set pfet sky130_fd_pr__pfet_g5v0d10v5
device trim_unit $nfet {w 0.42 l 20 guard 0 topc 0 botc 0}
device trim_switch $nfet {w 2 l 0.5 nf 2 guard 0 topc 1 botc 0}
device trim_inv_n $nfet {w 0.42 l 0.5 guard 0 topc 1 botc 0 viagate 0}
device trim_inv_p $pfet {w 0.84 l 0.5 guard 0 topc 1 botc 0 viagate 0}
device trim_driver $nfet {w 2 l 1 guard 0 topc 1 botc 1}
device trim_load $nfet {w 0.42 l 1 guard 0 topc 1 botc 1}
device trim_comp $nfet {w 5 l 5 guard 0 topc 1 botc 1}
device trim_boost_n $nfet {w 1.2 l 4 guard 0 topc 1 botc 1}
device trim_boost_switch $nfet {w 0.42 l 0.5 guard 0 topc 1 botc 1}
device trim_boost_hold $pfet {w 0.42 l 0.5 guard 0 topc 1 botc 1}
device trim_boost_p $pfet {w 1 l 2 guard 0 topc 1 botc 1}
# MKS, minimum: it passes the precharge's 0.3 uA and sees no precision
device trim_sink_switch $nfet {w 0.42 l 0.5 guard 0 topc 1 botc 0}
# MK, the W/L of 40 units at L 2: with the four reference units it takes the precharge near the
# units' final gate voltage, and fits beside the precharge row
device trim_sink $nfet {w 1.68 l 2 guard 0 topc 0 botc 1}

load trim_dac_cells -silent
box values 0 0 0 0

# Common-centroid column of 43 rows at a 0.74 um pitch: bit 0 on the centre row 21,
# every other group in pairs at rows 21 - d and 21 + d (d = 1 to 20, listed below),
# and a dummy at each end. Two further pairs are dummies, because four reference units set
# the 7.5 nA unit. The half cell's two units take one pair, MH1 below the centre.
# All gates are one poly sheet (unit_gate), so the dummies have drain and source on
# unit_gate as well: they carry no current and LVS drops them as shorted devices.
set pitch 0.74
set centre 21
set pairs {b4 dummy b3 b4 b2 b4 b1 ref b3 b4 half b3 b4 ref b2 b3 b4 dummy b4 b4}

set group(0) dummy
set group(42) dummy
set group($centre) b0
for {set d 1} {$d <= 20} {incr d} {
    set name [lindex $pairs [expr {$d - 1}]]
    set group([expr {$centre - $d}]) $name
    set group([expr {$centre + $d}]) $name
    if {$name == "half"} {
        set group([expr {$centre - $d}]) mh1
        set group([expr {$centre + $d}]) mh0
    }
}

# Right-hand drain columns on metal2; bit 0 and the half cell have a single drain row
# each, which runs straight on to its switch.
set column(ref) 10.95
set column(b1) 11.55
set column(b2) 12.15
set column(b3) 12.75
set column(b4) 13.35
set column(gate) 14.0

# Switch slices to the right, each fed from one drain row of its bit (the hop row)
set switch_x 15.8
set hop(b4) 4
set hop(mh1) 10
set hop(b2) 16
set hop(b0) 21
set hop(b1) 28
set hop(b3) 33

set top_row 42
set gate_top [expr {$top_row * $pitch + 0.34}]

# unit array
for {set row 0} {$row <= $top_row} {incr row} {
    place trim_unit 0 [expr {$row * $pitch}]
}
rect poly -10 -0.34 10 [expr {$gate_top + 0.5}]

# gate contact across the top; unit_gate runs on to the gate driver's load
set gate_y [expr {$gate_top + 0.33}]
box values 0um ${gate_y}um 0um ${gate_y}um
sky130::draw_contact 19.0 0 0.08 0.08 0.17 poly pc li horz
rect mcon -9.5 [expr {$gate_y - 0.085}] 9.5 [expr {$gate_y + 0.085}]
rect m1 -9.56 [expr {$gate_y - 0.115}] 15.4 [expr {$gate_y + 0.115}]
via1 $column(gate) $gate_y

# substrate tap on the left, vss on metal1; it runs on up beside the precharge row
set tap_bottom -1.7
set tap_top [expr {$gate_top + 3.2}]
box values -10.95um [expr {($tap_bottom + $tap_top) / 2}]um -10.95um [expr {($tap_bottom + $tap_top) / 2}]um
sky130::draw_contact 0 [expr {$tap_top - $tap_bottom - 0.24}] 0.12 0.08 0.17 mvpsd mvpsc li vert
rect mcon -11.035 [expr {$tap_bottom + 0.12}] -10.865 [expr {$tap_top - 0.12}]
rect m1 -11.065 $tap_bottom -10.835 $tap_top

# drains and sources, row by row
set lowest(gate) $top_row
for {set row 0} {$row <= $top_row} {incr row} {
    set y [expr {$row * $pitch}]
    set name $group($row)
    set ylo [expr {$y - 0.13}]
    set yhi [expr {$y + 0.13}]
    switch -- $name {
        dummy {
            rect m1 -10.26 [expr {$y - 0.21}] 10.26 [expr {$y + 0.21}]
            rect m1 10.03 $ylo [expr {$column(gate) + 0.18}] $yhi
            via1 $column(gate) $y
            set lowest(gate) [expr {min($lowest(gate), $row)}]
        }
        mh1 {
            # MH1: source half_mid on the left, drain cellh straight to its switch
            via1 -10.145 $y
            set half_left $y
            rect m1 10.03 $ylo [expr {$switch_x + 0.115}] $yhi
        }
        mh0 {
            # MH0: source vss on the left, drain half_mid on the right
            rect m1 -11.0 $ylo -10.03 $yhi
            via1 10.145 $y
            set half_right $y
        }
        b0 {
            rect m1 -11.0 $ylo -10.03 $yhi
            rect m1 10.03 $ylo [expr {$switch_x + 0.115}] $yhi
        }
        default {
            rect m1 -11.0 $ylo -10.03 $yhi
            set x $column($name)
            set end [expr {$x + 0.18}]
            if {[info exists hop($name)] && $hop($name) == $row} {set end [expr {$switch_x + 0.115}]}
            rect m1 10.03 $ylo $end $yhi
            via1 $x $y
            if {![info exists lowest($name)] || $row < $lowest($name)} {set lowest($name) $row}
            if {![info exists highest($name)] || $row > $highest($name)} {set highest($name) $row}
        }
    }
}

# Drain columns. ibias_trim runs on up to the metal3 route to the gate driver, and
# unit_gate from the lowest dummy up to the gate contact.
set pin_y 28.225
foreach name {ref b1 b2 b3 b4} {
    set x $column($name)
    set y1 [expr {$lowest($name) * $pitch - 0.18}]
    set y2 [expr {$highest($name) * $pitch + 0.18}]
    if {$name == "ref"} {set y2 [expr {$pin_y + 0.19}]}
    rect m2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}
rect m2 [expr {$column(gate) - 0.15}] [expr {$lowest(gate) * $pitch - 0.18}] \
    [expr {$column(gate) + 0.15}] [expr {$gate_y + 0.18}]
box values [expr {$column(gate) - 0.15}]um 12um [expr {$column(gate) + 0.15}]um 12.3um
label unit_gate c m2

# half_mid: metal2 over the contact columns, joined under the array
set join_y -0.9
rect m2 -10.295 [expr {$join_y - 0.15}] -9.995 [expr {$half_left + 0.18}]
rect m2 9.995 [expr {$join_y - 0.15}] 10.295 [expr {$half_right + 0.18}]
rect m2 -10.295 [expr {$join_y - 0.15}] 10.295 [expr {$join_y + 0.15}]

# Switch slices. Each slice has the switch pair (outp contact on the left, cell in the
# middle, outn on the right, gates trim on the left and trim_b on the right), a substrate
# tap and the inverter, whose pfet sits in one nwell strip shared by all slices.
set outp_x [expr {$switch_x - 0.79}]
set outn_x [expr {$switch_x + 0.79}]
set vss_x 17.35
set invn_x 18.5
set invp_x 20.3
set ntap_x 21.45
set slices {b4 mh1 b2 b0 b1 b3}
set slice_bottom 1e9
set slice_top -1e9
foreach name $slices {
    set ys [expr {$hop($name) * $pitch + 1.5}]
    set slice_bottom [expr {min($slice_bottom, $ys - 1.5)}]
    set slice_top [expr {max($slice_top, $ys + 1.5)}]
    set ycell($name) $ys

    place trim_switch $switch_x $ys
    rect m1 [expr {$switch_x - 0.115}] [expr {$ys - 1.63}] [expr {$switch_x + 0.115}] [expr {$ys - 1.155}]
    via1 $outp_x [expr {$ys - 0.5}]
    via1 $outn_x [expr {$ys - 0.5}]

    # substrate tap
    box values ${vss_x}um [expr {$ys - 0.15}]um ${vss_x}um [expr {$ys - 0.15}]um
    sky130::draw_contact 0 1.7 0.12 0.08 0.17 mvpsd mvpsc li vert
    rect mcon [expr {$vss_x - 0.085}] [expr {$ys - 1.0}] [expr {$vss_x + 0.085}] [expr {$ys + 0.7}]
    rect m1 [expr {$vss_x - 0.115}] [expr {$ys - 1.06}] [expr {$vss_x + 0.115}] [expr {$ys + 0.76}]
    via1 $vss_x [expr {$ys - 0.5}]

    # inverter
    set yi [expr {$ys + 0.3}]
    place trim_inv_n $invn_x $yi
    place trim_inv_p $invp_x $yi
    rect m1 $vss_x [expr {$yi - 0.365}] [expr {$invn_x - 0.28}] [expr {$yi + 0.055}]
    rect m1 [expr {$invn_x + 0.28}] [expr {$yi - 0.365}] [expr {$invn_x + 0.51}] [expr {$ys + 1.235}]
    rect m1 [expr {$invp_x - 0.51}] [expr {$yi - 0.6}] [expr {$invp_x - 0.28}] [expr {$ys + 1.235}]
    rect m1 [expr {$invp_x + 0.28}] [expr {$yi - 0.6}] $ntap_x [expr {$yi + 0.24}]

    # trim_b on metal1 from the right switch gate to both drains
    rect m1 [expr {$switch_x + 0.165}] [expr {$ys + 1.005}] [expr {$invp_x - 0.28}] [expr {$ys + 1.235}]

    # trim on local interconnect from the left switch gate to both inverter gates
    set lx [expr {$switch_x - 0.395}]
    rect li [expr {$lx - 0.085}] [expr {$ys + 1.035}] [expr {$lx + 0.085}] [expr {$ys + 1.57}]
    rect li [expr {$lx - 0.085}] [expr {$ys + 1.4}] [expr {$invp_x + 0.085}] [expr {$ys + 1.57}]
    rect li [expr {$invn_x - 0.085}] [expr {$yi + 0.245}] [expr {$invn_x + 0.085}] [expr {$ys + 1.57}]
    rect li [expr {$invp_x - 0.085}] [expr {$yi + 0.475}] [expr {$invp_x + 0.085}] [expr {$ys + 1.57}]
}

# slice buses: outp, outn and vss on metal2, vddd on the nwell tap
rect m2 [expr {$outp_x - 0.15}] $slice_bottom [expr {$outp_x + 0.15}] $slice_top
rect m2 [expr {$outn_x - 0.15}] $slice_bottom [expr {$outn_x + 0.15}] $slice_top
rect m2 [expr {$vss_x - 0.15}] -1.65 [expr {$vss_x + 0.15}] $slice_top
rect nwell [expr {$invp_x - 0.87}] [expr {$slice_bottom - 0.3}] [expr {$ntap_x + 0.55}] [expr {$slice_top + 0.3}]
box values ${ntap_x}um [expr {($slice_bottom + $slice_top) / 2}]um ${ntap_x}um [expr {($slice_bottom + $slice_top) / 2}]um
sky130::draw_contact 0 [expr {$slice_top - $slice_bottom - 0.4}] 0.12 0.08 0.17 mvnsd mvnsc li vert
rect mcon [expr {$ntap_x - 0.085}] [expr {$slice_bottom + 0.2}] [expr {$ntap_x + 0.085}] [expr {$slice_top - 0.2}]
rect m1 [expr {$ntap_x - 0.115}] [expr {$slice_bottom + 0.14}] [expr {$ntap_x + 0.115}] [expr {$slice_top - 0.14}]

# vss from the array's tap to the slice bus
rect m1 -11.065 -1.63 [expr {$vss_x + 0.18}] -1.37
via1 $vss_x -1.5

# Gate driver above the top slice: the follower from vdda onto unit_gate, its load and the
# compensation device on ibias_trim. Their lower gate contacts join ibias_trim on metal1,
# which reaches the reference column on metal3.
set driver_x 15.4
set driver_y 29.6
set load_y 32.1
set comp_half 2.5
set comp_x [expr {$vss_x + $comp_half + 0.145}]
set comp_y [expr {$pin_y + $comp_half + 0.275}]
place trim_driver $driver_x $driver_y
place trim_load $driver_x $load_y
place trim_comp $comp_x $comp_y

# ibias_trim: both lower gate contacts, then up to metal3 and across to the reference column
set bridge_x 16.6
rect m1 [expr {$driver_x + 0.1}] [expr {$pin_y - 0.115}] [expr {$comp_x - $comp_half + 0.02}] [expr {$pin_y + 0.115}]
rect m1 [expr {$driver_x + 0.1}] [expr {$pin_y - 0.115}] [expr {$driver_x + 0.62}] [expr {$driver_y - 1.16}]
via1 $bridge_x $pin_y
via2 $bridge_x $pin_y
via2 $column(ref) $pin_y
set boost_out_x 7.145
rect m3 [expr {$boost_out_x - 0.19}] [expr {$pin_y - 0.165}] [expr {$bridge_x + 0.19}] [expr {$pin_y + 0.165}]

# unit_gate: the follower's source to the gate column, the load's drain and gate to the strip
set source_x [expr {$driver_x - 0.645}]
rect m1 [expr {$column(gate) - 0.13}] [expr {$driver_y - 0.115}] [expr {$source_x + 0.115}] [expr {$driver_y + 0.115}]
via1 $column(gate) $driver_y
rect m1 [expr {$source_x - 0.115}] [expr {$gate_y - 0.115}] [expr {$source_x + 0.115}] [expr {$load_y + 0.21}]

# vdda on metal2 from the follower's drain up to the pin
set drain_x [expr {$driver_x + 0.645}]
via1 $drain_x $driver_y
set vdda_top [expr {$load_y + 1.0}]
set vdda_row 33.35
rect m2 [expr {$drain_x - 0.15}] [expr {$driver_y - 0.18}] [expr {$drain_x + 0.15}] [expr {$vdda_row + 0.15}]

# vss: the load's source and both sides of the compensation device, on the slice bus
set comp_left [expr {$comp_x - $comp_half - 0.145}]
set comp_right [expr {$comp_x + $comp_half + 0.145}]
rect m1 [expr {$drain_x - 0.115}] [expr {$load_y - 0.115}] $comp_left [expr {$load_y + 0.115}]
rect m2 [expr {$vss_x - 0.15}] $slice_top [expr {$vss_x + 0.15}] [expr {$comp_y + 1.5}]
foreach y [list [expr {$comp_y - 1.2}] [expr {$comp_y + 1.2}]] {
    via1 $vss_x $y
    via1 $comp_right $y
    rect m2 $vss_x [expr {$y - 0.15}] $comp_right [expr {$y + 0.15}]
}

# Precharge row above the array: the boost current (vbn's mirror, switched by precharge)
# into ibias_trim, and the pfet that holds the mirror off. MNB and MNS take the array's
# substrate tap; the pfets share one nwell with an n-tap on vdda.
set row_y 33.7
set nb_x -7.0
set ns_x -3.5
set ps_x -0.5
set p1_x 2.5
set p2_x 6.0
set ntap_row_x 8.5
place trim_boost_n $nb_x $row_y
place trim_boost_switch $ns_x $row_y
place trim_boost_hold $ps_x $row_y
place trim_boost_p $p1_x $row_y
place trim_boost_p $p2_x $row_y
set rlo [expr {$row_y - 0.115}]
set rhi [expr {$row_y + 0.115}]

# vss from the tap column, boost_n between the nfets, boost_p on to the hold pfet
rect m1 -11.065 $rlo [expr {$nb_x - 2.03}] $rhi
rect m1 [expr {$nb_x + 2.03}] $rlo [expr {$ns_x - 0.28}] $rhi
rect m1 [expr {$ns_x + 0.28}] $rlo [expr {$ps_x - 0.28}] $rhi

# precharge on the two upper gate contacts
rect m1 [expr {$ns_x - 0.23}] [expr {$row_y + 0.415}] [expr {$ps_x + 0.23}] [expr {$row_y + 0.6}]

# vdda: hold pfet to the mirror input's source, then metal2 along the row to the vdda column
rect m1 [expr {$ps_x + 0.28}] $rlo [expr {$p1_x - 1.03}] $rhi
rect m1 [expr {$p1_x - 1.465}] [expr {$vdda_row - 0.13}] [expr {$p1_x - 0.965}] $rhi
via1 [expr {$p1_x - 1.145}] $vdda_row
via1 [expr {$p2_x - 1.145}] $vdda_row
via1 $ntap_row_x $vdda_row
rect m2 [expr {$p1_x - 1.145}] [expr {$vdda_row - 0.15}] [expr {$drain_x + 0.15}] [expr {$vdda_row + 0.15}]

# boost_p: the mirror input's drain to its gate, both gates, and across to the hold pfet on metal2
set gate_top_y [expr {$row_y + 0.82}]
rect m1 [expr {$p1_x + 0.5}] [expr {$row_y + 0.5}] [expr {$p1_x + 1.26}] [expr {$row_y + 0.935}]
rect m1 [expr {$p1_x + 0.98}] [expr {$row_y + 0.705}] [expr {$p2_x - 0.98}] [expr {$row_y + 0.935}]
via1 [expr {$ps_x - 0.395}] $row_y
via1 $p1_x $gate_top_y
rect m2 [expr {$ps_x - 0.545}] [expr {$row_y - 0.18}] [expr {$ps_x - 0.245}] [expr {$gate_top_y + 0.15}]
rect m2 [expr {$ps_x - 0.545}] [expr {$gate_top_y - 0.15}] [expr {$p1_x + 0.18}] [expr {$gate_top_y + 0.15}]

# the mirror output on to ibias_trim on metal3
set out_y [expr {$row_y + 0.25}]
via1 $boost_out_x $out_y
via2 $boost_out_x $out_y
rect m3 [expr {$boost_out_x - 0.19}] [expr {$pin_y - 0.165}] [expr {$boost_out_x + 0.19}] [expr {$out_y + 0.19}]

# nwell and its tap
rect nwell [expr {$ps_x - 1.4}] [expr {$row_y - 1.4}] [expr {$ntap_row_x + 0.6}] [expr {$row_y + 1.4}]
box values ${ntap_row_x}um ${row_y}um ${ntap_row_x}um ${row_y}um
sky130::draw_contact 0 1.6 0.12 0.08 0.17 mvnsd mvnsc li vert
rect mcon [expr {$ntap_row_x - 0.085}] [expr {$row_y - 0.7}] [expr {$ntap_row_x + 0.085}] [expr {$row_y + 0.7}]
rect m1 [expr {$ntap_row_x - 0.115}] [expr {$row_y - 0.76}] [expr {$ntap_row_x + 0.115}] [expr {$row_y + 0.76}]

# Precharge sink to the right of the precharge row: MKS from ibias_trim, MK onto vss with its
# gate on unit_gate. ibias_trim comes on metal2 from the boost output's via stack, precharge on
# metal3 above the row from between MNS and MPS, vss on metal2 to the slice bus.
set sink_y 33.95
set ks_x 10.5
set k_x 13.1
place trim_sink_switch $ks_x $sink_y
place trim_sink $k_x $sink_y
# sink: MKS's source to MK's drain
rect m1 [expr {$ks_x + 0.51}] [expr {$sink_y - 0.3}] [expr {$k_x - 1.03}] [expr {$sink_y}]
# ibias_trim: MKS's drain to the boost output
set ks_drain_x [expr {$ks_x - 0.395}]
via1 $ks_drain_x [expr {$sink_y - 0.08}]
rect m2 [expr {$boost_out_x - 0.15}] [expr {$sink_y - 0.23}] [expr {$ks_drain_x + 0.145}] [expr {$sink_y + 0.07}]
# precharge: from the MNS-MPS line up to metal3, along the top and down onto MKS's gate contact
set pre_x -2.0
set pre_y [expr {$row_y + 0.5075}]
set pre_top 34.7
set ks_gate_y [expr {$sink_y + 0.33}]
set ks_gate_x [expr {$ks_x + 0.75}]
rect m1 [expr {$ks_x - 0.23}] [expr {$ks_gate_y - 0.115}] [expr {$ks_gate_x + 0.145}] [expr {$ks_gate_y + 0.115}]
foreach {x y} [list $pre_x $pre_y $ks_gate_x $ks_gate_y] {
    via1 $x $y
    via2 $x $y
    rect m3 [expr {$x - 0.205}] [expr {$y - 0.205}] [expr {$x + 0.205}] [expr {$pre_top + 0.165}]
}
rect m3 [expr {$pre_x - 0.205}] [expr {$pre_top - 0.165}] [expr {$ks_gate_x + 0.205}] [expr {$pre_top + 0.165}]
# unit_gate: MK's lower gate contact down to the gate strip
rect m1 [expr {$k_x - 0.115}] [expr {$gate_y - 0.115}] [expr {$k_x + 0.115}] [expr {$sink_y - 0.845}]
# vss: MK's source on metal2 to the slice bus
set k_source_x [expr {$k_x + 1.145}]
set vss_top [expr {$sink_y + 0.75}]
via1 $k_source_x $vss_top
rect m2 [expr {$k_source_x - 0.145}] [expr {$vss_top - 0.15}] [expr {$vss_x + 0.15}] [expr {$vss_top + 0.15}]
rect m2 [expr {$vss_x - 0.15}] $slice_top [expr {$vss_x + 0.15}] [expr {$vss_top + 0.15}]

# ports, in the schematic's order
set bits {trim4 b4 trim3 b3 trim2 b2 trim1 b1 trim0 b0 half mh1}
foreach {pin name} $bits {
    set ys $ycell($name)
    pin $pin m1 [expr {$switch_x - 0.625}] [expr {$ys + 1.005}] [expr {$switch_x - 0.165}] [expr {$ys + 1.235}]
}
pin precharge m1 [expr {$ns_x + 0.5}] [expr {$row_y + 0.415}] [expr {$ns_x + 0.9}] [expr {$row_y + 0.6}]
pin outp m2 [expr {$outp_x - 0.15}] $slice_bottom [expr {$outp_x + 0.15}] [expr {$slice_bottom + 0.3}]
pin outn m2 [expr {$outn_x - 0.15}] $slice_bottom [expr {$outn_x + 0.15}] [expr {$slice_bottom + 0.3}]
pin ibias_trim m2 [expr {$column(ref) - 0.15}] [expr {$pin_y - 0.6}] [expr {$column(ref) + 0.15}] [expr {$pin_y - 0.3}]
pin vbn m1 [expr {$nb_x - 0.2}] [expr {$row_y + 0.76}] [expr {$nb_x + 0.2}] [expr {$row_y + 0.99}]
pin vdda m2 [expr {$drain_x - 0.15}] [expr {$vdda_row - 0.15}] [expr {$drain_x + 0.15}] [expr {$vdda_row + 0.15}]
pin vddd m1 [expr {$ntap_x - 0.115}] [expr {$slice_top - 0.44}] [expr {$ntap_x + 0.115}] [expr {$slice_top - 0.14}]
pin vss m1 -11.065 $tap_bottom -10.835 [expr {$tap_bottom + 0.3}]

# one flat cell
select top cell
flatten trim_dac
load trim_dac
select top cell
set width [magic::i2u [box width]]
set height [magic::i2u [box height]]
puts [format "trim_dac drawn area: %.2f x %.2f um = %.0f um2" $width $height [expr {$width * $height}]]
gds write $outdir/trim_dac.gds
save $outdir/trim_dac
foreach name {trim_unit trim_switch trim_inv_n trim_inv_p trim_driver trim_load trim_comp trim_boost_n \
    trim_boost_switch trim_boost_hold trim_boost_p trim_sink_switch trim_sink} {file delete $outdir/$name.mag}
quit -noprompt
