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

# minimum via1 centred on (x, y)
proc via1 {x y} {
    box values [expr {$x - 0.13}]um [expr {$y - 0.13}]um [expr {$x + 0.13}]um [expr {$y + 0.13}]um
    sky130::via1_draw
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

load trim_dac_cells -silent
box values 0 0 0 0

# Common-centroid column of 43 rows at a 0.74 um pitch: bit 0 on the centre row 21,
# every other group in pairs at rows 21 - d and 21 + d (d = 1 to 20, listed below),
# and a dummy at each end. Two further pairs are dummies, because four reference units set
# the 7.5 nA unit. The half cell's two units take one pair, MH1 below the centre.
# All gates are one poly sheet (ibias_trim), so the dummies have drain and source on
# ibias_trim as well: they carry no current and LVS drops them as shorted devices.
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

# gate contact across the top, to ibias_trim
set gate_y [expr {$gate_top + 0.33}]
box values 0um ${gate_y}um 0um ${gate_y}um
sky130::draw_contact 19.0 0 0.08 0.08 0.17 poly pc li horz
rect mcon -9.5 [expr {$gate_y - 0.085}] 9.5 [expr {$gate_y + 0.085}]
rect m1 -9.56 [expr {$gate_y - 0.115}] [expr {$column(ref) + 0.18}] [expr {$gate_y + 0.115}]
via1 $column(ref) $gate_y

# substrate tap on the left, vss on metal1
set tap_bottom -1.7
set tap_top [expr {$gate_top + 0.6}]
box values -10.95um [expr {($tap_bottom + $tap_top) / 2}]um -10.95um [expr {($tap_bottom + $tap_top) / 2}]um
sky130::draw_contact 0 [expr {$tap_top - $tap_bottom - 0.24}] 0.12 0.08 0.17 mvpsd mvpsc li vert
rect mcon -11.035 [expr {$tap_bottom + 0.12}] -10.865 [expr {$tap_top - 0.12}]
rect m1 -11.065 $tap_bottom -10.835 $tap_top

# drains and sources, row by row
set lowest(ref) $top_row
set highest(ref) 0
for {set row 0} {$row <= $top_row} {incr row} {
    set y [expr {$row * $pitch}]
    set name $group($row)
    set ylo [expr {$y - 0.13}]
    set yhi [expr {$y + 0.13}]
    switch -- $name {
        dummy {
            rect m1 -10.26 [expr {$y - 0.21}] 10.26 [expr {$y + 0.21}]
            rect m1 10.03 $ylo [expr {$column(ref) + 0.18}] $yhi
            via1 $column(ref) $y
            set lowest(ref) [expr {min($lowest(ref), $row)}]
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

# drain columns; ibias_trim runs on up to the gate contact
foreach name {ref b1 b2 b3 b4} {
    set x $column($name)
    set y1 [expr {$lowest($name) * $pitch - 0.18}]
    set y2 [expr {$highest($name) * $pitch + 0.18}]
    if {$name == "ref"} {set y2 [expr {$gate_y + 0.18}]}
    rect m2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}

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

# ports, in the schematic's order
set bits {trim4 b4 trim3 b3 trim2 b2 trim1 b1 trim0 b0 half mh1}
foreach {pin name} $bits {
    set ys $ycell($name)
    pin $pin m1 [expr {$switch_x - 0.625}] [expr {$ys + 1.005}] [expr {$switch_x - 0.165}] [expr {$ys + 1.235}]
}
pin outp m2 [expr {$outp_x - 0.15}] $slice_bottom [expr {$outp_x + 0.15}] [expr {$slice_bottom + 0.3}]
pin outn m2 [expr {$outn_x - 0.15}] $slice_bottom [expr {$outn_x + 0.15}] [expr {$slice_bottom + 0.3}]
pin ibias_trim m2 [expr {$column(ref) - 0.15}] [expr {$gate_y - 0.15}] [expr {$column(ref) + 0.15}] [expr {$gate_y + 0.15}]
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
foreach name {trim_unit trim_switch trim_inv_n trim_inv_p} {file delete $outdir/$name.mag}
quit -noprompt
