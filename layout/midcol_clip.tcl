# midcol column clip layout

set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out_dir
set cell midcol_clip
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

# Take a device strip up to a metal3 strap
proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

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

proc ntap {x1 y1 x2 y2} {
    rect mvnsubdiff $x1 $y1 $x2 $y2
    set yc [expr {($y1 + $y2) / 2.0}]
    rect mvnsubdiffcont [expr {$x1 + 0.12}] [expr {$yc - 0.085}] [expr {$x2 - 0.12}] [expr {$yc + 0.085}]
    rect locali [expr {$x1 + 0.04}] [expr {$y1 + 0.04}] [expr {$x2 - 0.04}] [expr {$y2 - 0.04}]
}

# Metal3 strip across part or all of the cell
proc strip {y {x1 0} {x2 15.0}} {
    rect metal3 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
}

# Share the pixel's vertical lines at the pixel's x
set col_x 11.23
set vss_x 13.09
set vdda_x 14.4

# Keep the metal2 lanes between the strips of the clip and clamp followers
set pref_x 1.965
set vclamp_x 3.255
set sun_d_x 4.545
set vg_x 5.835
set shr_b_x 9.705

# Place the load units, each a copy of the column load's row: the clip's
# mirror, the clamp line's return and the two sink units of the clamp
puts "placing the load units"
set cas_x 4.5
set sink_x 10.41
set row_pitch 4.88
set row0_y 3.4
set units {
    MUC MUS pref
    MRC MRS vclamp
    MSC_0 MSS_0 sun_d
    MSC_1 MSS_1 sun_d
}
set row 0
foreach {cas_name sink_name drain} $units {
    set y [expr {$row0_y + $row * $row_pitch}]
    place $cas_name nfet_g5v0d10v5 $cas_x $y 270 w 6 l 2 nf 1 guard 0 topc 1 botc 0
    place $sink_name nfet_g5v0d10v5 $sink_x $y 90 w 2 l 4 nf 1 guard 0 topc 1 botc 0

    # Join the cascode source to the sink drain across the gap
    set upper_cas [expr {$y + 1.145}]
    set upper_sink [expr {$y + 2.145}]
    rect metal1 [expr {$cas_x + 3.0}] [expr {$upper_cas - 0.115}] 8.51 [expr {$upper_cas + 0.115}]
    rect metal1 8.19 [expr {$upper_cas - 0.115}] 8.51 [expr {$upper_sink + 0.115}]
    rect metal1 8.19 [expr {$upper_sink - 0.115}] [expr {$sink_x - 1.0}] [expr {$upper_sink + 0.115}]
    if {$drain eq "sun_d"} {
        via1 8.35 [expr {($upper_cas + $upper_sink) / 2.0}]
    }

    # Drop the drain onto its lane and the sink source onto vss
    via1 [set ${drain}_x] [expr {$y - 1.145}]
    if {![info exists lane_start($drain)]} {
        set lane_start($drain) [expr {$y - 1.145}]
    }
    via1 10.0 [expr {$y - 2.145}]
    incr row
}
set units_top [expr {$row0_y + 3 * $row_pitch + 2.3}]
rect metal2 8.2 [expr {$row0_y + 2 * $row_pitch + 1.4}] 8.5 [expr {$row0_y + 3 * $row_pitch + 1.9}]
rect metal2 9.85 0.3 10.15 [expr {$row0_y + 3 * $row_pitch - 1.9}]

# Run the unit gate lines on metal1 and join them on the ibias strip
rect metal1 0.95 1.1 1.3 $units_top
rect metal1 11.62 1.1 11.95 $units_top
set ibias_y [expr {$row0_y + 1.5 * $row_pitch}]
foreach x {1.12 11.79} {
    stack $x $ibias_y
}
strip $ibias_y

# Place the clip follower and its replica side by side in one orientation,
# gates up and joined on metal1
puts "placing the clip and the clamp"
set clip_x 3.9
set clip_y 26.0
place MCLIP nfet_g5v0d10v5 $clip_x $clip_y 0 w 10 l 1 nf 4 guard 0 topc 1 botc 0
set rep_x 8.1
set rep_y 30.6
place MREP nfet_g5v0d10v5 $rep_x $rep_y 0 w 0.8 l 1.6 nf 1 guard 0 topc 1 botc 0
set gate_y [expr {$clip_y + 5.12}]
rect metal1 1.44 [expr {$gate_y - 0.115}] [expr {$rep_x + 0.78}] [expr {$gate_y + 0.115}]
rect metal1 [expr {$rep_x + 0.78}] [expr {$rep_y + 0.245}] [expr {$rep_x + 1.06}] [expr {$gate_y + 0.115}]
via1 $vg_x $gate_y

# Strap the clip's source strips to col and its drain strips to vdda
set col_strap_y [expr {$clip_y - 2.0}]
set vdda_y [expr {$clip_y + 2.0}]
foreach offset {-1.29 1.29} {
    stack [expr {$clip_x + $offset}] $col_strap_y
}
foreach offset {-2.58 0 2.58} {
    stack [expr {$clip_x + $offset}] $vdda_y
}
strip $col_strap_y 2.3 [expr {$col_x + 0.3}]
via2 $col_x $col_strap_y
strip $vdda_y
via2 $vdda_x $vdda_y

# Take the replica source onto the clamp line
set vclamp_y [expr {$rep_y - 0.15}]
stack [expr {$rep_x - 0.945}] $vclamp_y
via2 $vclamp_x $vclamp_y
strip $vclamp_y

# Place the local inverter for shr across the well edge, gates facing
set inv_x 10.1
set invn_y 31.5
set invp_y 33.1
place MINVN nfet_g5v0d10v5 $inv_x $invn_y 0 w 0.5 l 0.5 nf 1 guard 0 topc 1 botc 0
place MINVP pfet_g5v0d10v5 $inv_x $invp_y 0 w 1 l 0.5 nf 1 guard 0 topc 0 botc 1
rect metal1 [expr {$inv_x - 0.23}] [expr {$invn_y + 0.255}] [expr {$inv_x + 0.23}] [expr {$invp_y - 0.525}]
set shr_y 32.115
rect metal1 [expr {$inv_x + 0.23}] [expr {$shr_y - 0.16}] 11.96 [expr {$shr_y + 0.16}]
stack 11.8 $shr_y
strip $shr_y
via1 $shr_b_x [expr {$invn_y - 0.15}]
via1 $shr_b_x [expr {$invp_y + 0.2}]
rect metal1 [expr {$inv_x + 0.4}] [expr {$invn_y - 0.26}] 13.25 [expr {$invn_y - 0.03}]
mcon $vss_x [expr {$invn_y - 0.145}]
via1 [expr {$inv_x + 0.395}] [expr {$invp_y + 0.4}]

# Well for the clamp, the clip's mirror and the inverter
set well_bottom 32.3
set well_top 44.5

# Place the reset-sample clamp follower, gates up
set sun_x 3.9
set sun_y 38.0
place MSUN pfet_g5v0d10v5 $sun_x $sun_y 0 w 10 l 1 nf 4 guard 0 topc 1 botc 0
set sun_d_y 34.6
set vg_strap_y 36.8
set col_jump_y 35.6
set vdda_strap_y 38.0
set rst_y 40.15
set pref_y 33.6
foreach offset {-1.29 1.29} {
    stack [expr {$sun_x + $offset}] $sun_d_y
}
foreach offset {-2.58 0 2.58} {
    stack [expr {$sun_x + $offset}] $vdda_strap_y
}

# Place the enable switch, sun_d on the left strip and col on the right
set en_x 8.6
set en_y 35.0
place MEN pfet_g5v0d10v5 $en_x $en_y 0 w 2 l 0.5 nf 1 guard 0 topc 1 botc 0
stack [expr {$en_x - 0.395}] $sun_d_y
stack [expr {$en_x + 0.395}] $col_jump_y
via2 $col_x $col_jump_y
strip $col_jump_y [expr {$en_x + 0.1}] [expr {$col_x + 0.3}]
set en_gate_y [expr {$en_y + 1.14}]
rect metal1 [expr {$en_x - 0.23}] [expr {$en_gate_y - 0.115}] [expr {$shr_b_x + 0.16}] [expr {$en_gate_y + 0.115}]
via1 $shr_b_x $en_gate_y

# Place the auto-zero switch above it, sun_g on the left strip and sun_d on the right
set az_x 7.81
set az_y 40.5
place MAZ pfet_g5v0d10v5 $az_x $az_y 0 w 0.42 l 0.5 nf 1 guard 0 topc 0 botc 1
rect metal1 6.84 [expr {$rst_y - 0.115}] [expr {$az_x + 0.23}] [expr {$rst_y + 0.115}]
stack 7.0 $rst_y
strip $rst_y
via1 [expr {$az_x + 0.395}] [expr {$az_y + 0.2}]
via1 [expr {$az_x + 0.395}] [expr {$en_y + 0.3}]
rect metal2 [expr {$az_x + 0.245}] [expr {$en_y + 0.3}] [expr {$az_x + 0.545}] [expr {$az_y + 0.2}]
set sun_g_y [expr {$sun_y + 5.14}]
rect metal1 1.44 [expr {$sun_g_y - 0.115}] [expr {$az_x - 0.28}] [expr {$sun_g_y + 0.115}]
rect metal1 [expr {$az_x - 0.51}] [expr {$az_y + 0.39}] [expr {$az_x - 0.28}] [expr {$sun_g_y + 0.115}]

# Place the mirror that feeds the replica, diode below and output above, gates facing
set mirror_x 13.0
set diode_y 34.4
set out_y 37.3
place MPD pfet_g5v0d10v5 $mirror_x $diode_y 0 w 2 l 2 nf 1 guard 0 topc 1 botc 0
place MPM pfet_g5v0d10v5 $mirror_x $out_y 0 w 2 l 2 nf 1 guard 0 topc 0 botc 1
rect metal1 [expr {$mirror_x - 0.98}] [expr {$diode_y + 1.025}] [expr {$mirror_x + 0.98}] [expr {$out_y - 1.025}]
rect metal1 [expr {$mirror_x - 1.26}] [expr {$diode_y + 0.82}] [expr {$mirror_x - 0.9}] [expr {$diode_y + 1.255}]
stack [expr {$mirror_x - 1.145}] $pref_y
stack [expr {$mirror_x - 1.145}] $vg_strap_y
foreach y [list [expr {$diode_y - 0.2}] [expr {$out_y - 0.2}]] {
    rect metal1 [expr {$mirror_x + 1.03}] [expr {$y - 0.115}] [expr {$vdda_x + 0.16}] [expr {$y + 0.115}]
    via1 $vdda_x $y
}

# Strap the well devices
puts "wiring"
via2 $pref_x $pref_y
strip $pref_y [expr {$pref_x - 0.3}] [expr {$mirror_x - 0.85}]
via2 $sun_d_x $sun_d_y
strip $sun_d_y 2.3 [expr {$en_x - 0.1}]
via2 $vg_x $vg_strap_y
strip $vg_strap_y [expr {$vg_x - 0.3}] [expr {$mirror_x - 0.85}]
via2 [expr {$inv_x + 0.395}] $vdda_strap_y
via2 $vdda_x $vdda_strap_y
strip $vdda_strap_y

# Tap the well along its top
ntap 0.5 43.7 14.5 44.12
mcon $vdda_x 43.91
via1 $vdda_x 43.91
rect nwell 0 $well_bottom $pitch $well_top

# Run the lanes on metal2
rect metal2 [expr {$pref_x - 0.15}] $lane_start(pref) [expr {$pref_x + 0.15}] $pref_y
rect metal2 [expr {$vclamp_x - 0.15}] $lane_start(vclamp) [expr {$vclamp_x + 0.15}] $vclamp_y
rect metal2 [expr {$sun_d_x - 0.15}] $lane_start(sun_d) [expr {$sun_d_x + 0.15}] $sun_d_y
rect metal2 [expr {$vg_x - 0.15}] $gate_y [expr {$vg_x + 0.15}] $vg_strap_y
rect metal2 [expr {$shr_b_x - 0.15}] [expr {$invn_y - 0.15}] [expr {$shr_b_x + 0.15}] $en_gate_y
rect metal2 [expr {$inv_x + 0.245}] [expr {$invp_y + 0.4}] [expr {$inv_x + 0.545}] $vdda_strap_y

# Place the auto-zero capacitor above the well, bottom plate on col
set cap_x 6.5
set cap_y 50.0
place XCC cap_mim_m3_1 $cap_x $cap_y 0 w 10 l 10
via2 $col_x $cap_y
set sun_g_via_x 4.0
via1 $sun_g_via_x $sun_g_y
via2 $sun_g_via_x $sun_g_y
rect via3 [expr {$sun_g_via_x - 0.16}] [expr {$sun_g_y - 0.16}] [expr {$sun_g_via_x + 0.16}] [expr {$sun_g_y + 0.16}]
rect metal4 [expr {$sun_g_via_x - 0.3}] [expr {$sun_g_y - 0.3}] [expr {$sun_g_via_x + 0.3}] [expr {$cap_y - 4.5}]
# Keep the MIM 1.34 um from the cell's top edge, clear of any metal3 in the cell above
set cell_top [expr {$cap_y + 5.0 + 1.4}]

# Tap the substrate around the units and the clip
ptap 0.3 0.3 13.3 0.72
ptap 0.3 0.3 0.72 31.8
ptap 12.88 0.3 13.3 31.8
rect metal1 0 0.36 $pitch 0.66
foreach x [list 2.0 6.0 10.0 $vss_x] {
    mcon $x 0.51
}
via1 10.0 0.51
via1 $vss_x 0.51
foreach y {8.0 16.0 24.0} {
    mcon $vss_x $y
    via1 $vss_x $y
}
foreach x [list $vss_x $vdda_x] {
    rect metal2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $cell_top
}

# Lift the column line to metal4 past the unit rows. Their ibias gate contacts
# run beside it, and every column's reset step would kick the shared bias.
set lift_bottom 0.95
set lift_top 21.0
foreach y [list $lift_bottom $lift_top] {
    via2 $col_x $y
    rect via3 [expr {$col_x - 0.16}] [expr {$y - 0.16}] [expr {$col_x + 0.16}] [expr {$y + 0.16}]
    rect metal4 [expr {$col_x - 0.3}] [expr {$y - 0.3}] [expr {$col_x + 0.3}] [expr {$y + 0.3}]
}
rect metal4 [expr {$col_x - 0.15}] $lift_bottom [expr {$col_x + 0.15}] $lift_top
rect metal2 [expr {$col_x - 0.15}] 0 [expr {$col_x + 0.15}] [expr {$lift_bottom + 0.25}]
rect metal2 [expr {$col_x - 0.15}] [expr {$lift_top - 0.25}] [expr {$col_x + 0.15}] $cell_top

# Label the ports
proc port_label {name layer x1 y1 x2 y2 index} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}
port_label col metal2 [expr {$col_x - 0.15}] [expr {$lift_top - 0.25}] [expr {$col_x + 0.15}] $cell_top 1
port_label vclamp metal3 0 [expr {$vclamp_y - 0.3}] $pitch [expr {$vclamp_y + 0.3}] 2
port_label shr metal3 0 [expr {$shr_y - 0.3}] $pitch [expr {$shr_y + 0.3}] 3
port_label rst_b metal3 0 [expr {$rst_y - 0.3}] $pitch [expr {$rst_y + 0.3}] 4
port_label ibias metal3 0 [expr {$ibias_y - 0.3}] $pitch [expr {$ibias_y + 0.3}] 5
port_label vdda metal3 0 [expr {$vdda_y - 0.3}] $pitch [expr {$vdda_y + 0.3}] 6
port_label vss metal1 0 0.36 $pitch 0.66 7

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
