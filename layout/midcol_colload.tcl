# midcol column load layout

set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out_dir
set cell midcol_colload
set pitch 15.0

drc off
snap internal
cellname rename (UNNAMED) $cell
load $cell
select top cell

proc um {value} {
    return [expr {round($value * 200)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Let the kit's generator draw a device, then place its origin at x y. The
# generator leaves its own cell open for editing, so reload the top cell first.
proc place {name device x y orientation args} {
    global cell
    load $cell
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
    set generated [cellname list self]
    load $cell
    select cell $name
    delete
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $generated $orientation child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
}

proc mcon {x y} {
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.25}] [expr {$x + 0.16}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# Substrate tap strip, contacted along its length
proc ptap {x1 y1 x2 y2} {
    rect mvpsubdiff $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set yc [expr {($y1 + $y2) / 2.0}]
        rect mvpsubdiffcont [expr {$x1 + 0.12}] [expr {$yc - 0.085}] [expr {$x2 - 0.12}] [expr {$yc + 0.085}]
    } else {
        set xc [expr {($x1 + $x2) / 2.0}]
        rect mvpsubdiffcont [expr {$xc - 0.085}] [expr {$y1 + 0.12}] [expr {$xc + 0.085}] [expr {$y2 - 0.12}]
    }
    rect locali [expr {$x1 + 0.04}] [expr {$y1 + 0.04}] [expr {$x2 - 0.04}] [expr {$y2 - 0.04}]
}

# Share the pixel's vertical lines at the pixel's x
set col_x 11.23
set vss_x 13.09
set vdda_x 14.4

# Stack the reference and its sixteen units as one array of identical rows,
# the reference in the middle row. Each row holds a cascode on the left and
# its sink on the right, both with the gate contact on the outer side.
puts "placing the unit array"
set cas_x 4.5
set sink_x 10.41
set row_pitch 4.88
set row0_y 3.4
set rows 17
set ref_row 8
set sink_top_x 3.0
set sink_tap_x 8.35
set vss_bus_x 10.0
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$row0_y + $row * $row_pitch}]
    set reference [expr {$row == $ref_row}]
    set cas_name [expr {$reference ? "MREFC" : "MCAS_$row"}]
    set sink_name [expr {$reference ? "MREFB" : "MSINK_$row"}]
    place $cas_name nfet_g5v0d10v5 $cas_x $y 270 w 6 l 2 nf 1 guard 0 topc 1 botc 0
    place $sink_name nfet_g5v0d10v5 $sink_x $y 90 w 2 l 4 nf 1 guard 0 topc 1 botc 0

    # Join the cascode source to the sink drain across the gap
    set upper_cas [expr {$y + 1.145}]
    set upper_sink [expr {$y + 2.145}]
    rect metal1 [expr {$cas_x + 3.0}] [expr {$upper_cas - 0.115}] [expr {$sink_tap_x + 0.16}] [expr {$upper_cas + 0.115}]
    rect metal1 [expr {$sink_tap_x - 0.16}] [expr {$upper_cas - 0.115}] [expr {$sink_tap_x + 0.16}] [expr {$upper_sink + 0.115}]
    rect metal1 [expr {$sink_tap_x - 0.16}] [expr {$upper_sink - 0.115}] [expr {$sink_x - 1.0}] [expr {$upper_sink + 0.115}]

    # Tap each unit onto its bus, and the reference drain onto the gate line
    set lower_cas [expr {$y - 1.145}]
    if {$reference} {
        rect metal1 1.0 [expr {$lower_cas - 0.115}] [expr {$cas_x - 2.8}] [expr {$lower_cas + 0.115}]
        rect metal1 1.265 [expr {$lower_cas - 0.115}] 1.495 [expr {$y - 0.9}]
    } else {
        via1 $sink_top_x $lower_cas
        via1 $sink_tap_x [expr {($upper_cas + $upper_sink) / 2.0}]
    }
    via1 $vss_bus_x [expr {$y - 2.145}]
}
set array_bottom [expr {$row0_y - 2.3}]
set array_top [expr {$row0_y + ($rows - 1) * $row_pitch + 2.3}]

# Run the gate lines on metal1 along both outer edges
rect metal1 0.95 $array_bottom 1.3 $array_top
rect metal1 11.62 $array_bottom 11.95 $array_top

# Place the enable switch above the array
puts "wiring"
set en_x 5.0
set en_y [expr {$array_top + 0.9}]
place MEN nfet_g5v0d10v5 $en_x $en_y 90 w 4 l 0.5 nf 1 guard 0 topc 1 botc 0
via1 $sink_top_x [expr {$en_y + 0.395}]
via1 6.5 [expr {$en_y - 0.395}]
rect metal2 6.34 [expr {$en_y - 0.555}] [expr {$col_x + 0.15}] [expr {$en_y - 0.235}]

# Run the buses on metal2
rect metal2 [expr {$sink_top_x - 0.15}] [expr {$row0_y - 1.3}] [expr {$sink_top_x + 0.15}] [expr {$en_y + 0.55}]
rect metal2 [expr {$sink_tap_x - 0.15}] [expr {$row0_y + 1.4}] [expr {$sink_tap_x + 0.15}] [expr {$array_top - 0.4}]
rect metal2 [expr {$vss_bus_x - 0.15}] 0.3 [expr {$vss_bus_x + 0.15}] [expr {$array_top - 4.2}]
set cell_top [expr {$en_y + 2.6}]
foreach x [list $vss_x $vdda_x] {
    rect metal2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $cell_top
}

# Lift the column line to metal4 past the unit rows. Their ibias gate contacts
# run beside it, and every column's reset step would kick the shared bias.
set lift_bottom 0.95
set lift_top [expr {$array_top + 0.12}]
foreach y [list $lift_bottom $lift_top] {
    via2 $col_x $y
    rect via3 [expr {$col_x - 0.16}] [expr {$y - 0.16}] [expr {$col_x + 0.16}] [expr {$y + 0.16}]
    rect metal4 [expr {$col_x - 0.3}] [expr {$y - 0.3}] [expr {$col_x + 0.3}] [expr {$y + 0.3}]
}
rect metal4 [expr {$col_x - 0.15}] $lift_bottom [expr {$col_x + 0.15}] $lift_top
rect metal2 [expr {$col_x - 0.15}] 0 [expr {$col_x + 0.15}] [expr {$lift_bottom + 0.25}]
rect metal2 [expr {$col_x - 0.15}] [expr {$lift_top - 0.25}] [expr {$col_x + 0.15}] $cell_top

# Tap the substrate around the array
ptap 0.3 0.3 13.3 0.72
ptap 0.3 0.3 0.72 $array_top
ptap 12.88 0.3 13.3 $array_top
rect metal1 0 0.36 $pitch 0.66
foreach x [list 2.0 6.0 $vss_bus_x $vss_x] {
    mcon $x 0.51
}
via1 $vss_bus_x 0.51
via1 $vss_x 0.51
foreach y [list 20.0 40.0 60.0 80.0] {
    mcon $vss_x $y
    via1 $vss_x $y
}

# Run the port strips on metal3 across the cell
set ibias_y [expr {$row0_y + $ref_row * $row_pitch}]
foreach x [list 1.12 11.79] {
    via1 $x $ibias_y
    via2 $x $ibias_y
}
rect metal3 0 [expr {$ibias_y - 0.3}] $pitch [expr {$ibias_y + 0.3}]
set ld_en_x [expr {$en_x + 2.7}]
rect metal1 [expr {$en_x + 2.0}] [expr {$en_y - 0.23}] [expr {$ld_en_x + 0.16}] [expr {$en_y + 0.46}]
via1 $ld_en_x [expr {$en_y + 0.3}]
via2 $ld_en_x [expr {$en_y + 0.3}]
rect metal3 0 $en_y $pitch [expr {$en_y + 0.6}]
set vdda_y [expr {$en_y + 1.5}]
via2 $vdda_x $vdda_y
rect metal3 0 [expr {$vdda_y - 0.3}] $pitch [expr {$vdda_y + 0.3}]

# Label the ports
proc port_label {name layer x1 y1 x2 y2 index} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}
port_label col metal2 [expr {$col_x - 0.15}] [expr {$lift_top - 0.25}] [expr {$col_x + 0.15}] $cell_top 1
port_label ld_en metal3 0 $en_y $pitch [expr {$en_y + 0.6}] 2
port_label ibias metal3 0 [expr {$ibias_y - 0.3}] $pitch [expr {$ibias_y + 0.3}] 3
port_label vdda metal3 0 [expr {$vdda_y - 0.3}] $pitch [expr {$vdda_y + 0.3}] 4
port_label vss metal1 0 0.36 $pitch 0.66 5

# Save, check and write GDS
select top cell
puts "$cell: [format %.2f $pitch] um by [format %.2f $cell_top] um"
set root [pwd]
cd $out_dir
save $cell
drc on
drc style drc(full)
drc check
drc catchup
set errors [drc list count total]
puts "drc errors = $errors"
if {$errors > 0} {
    foreach {why boxes} [drc listall why] {
        puts "  $why: [llength $boxes]"
        foreach b [lrange $boxes 0 2] { puts "    [lmap v $b {expr {$v * 0.005}}]" }
    }
}
gds write $cell
cd $root
if {$errors > 0} { exit 1 }
quit -noprompt
