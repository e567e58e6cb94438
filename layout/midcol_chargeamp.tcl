# midcol charge amplifier layout

set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out_dir

drc off
snap internal

proc u {v} { expr {round($v * 200)} }

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

# Paint a routed shape and record its net for the short check
array set shapes {}
proc wire {layer net x1 y1 x2 y2} {
    global shapes
    rect $layer $x1 $y1 $x2 $y2
    lappend shapes($layer) [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}] $net]
}

# Drop a square via with its metal pads; tall gives metal3 its minimum area away from a track
proc via {kind net x y {tall 0}} {
    set x [expr {round($x * 200) / 200.0}]
    set y [expr {round($y * 200) / 200.0}]
    switch $kind {
        mcon {
            rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
            wire metal1 $net [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
        }
        via1 {
            rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
            wire metal1 $net [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
            wire metal2 $net [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        }
        via2 {
            rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
            wire metal2 $net [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
            if {$tall} { wire metal3 $net [expr {$x - 0.17}] [expr {$y - 0.375}] [expr {$x + 0.17}] [expr {$y + 0.375}] }
        }
        via3 {
            rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
            if {$tall} { wire metal3 $net [expr {$x - 0.17}] [expr {$y - 0.375}] [expr {$x + 0.17}] [expr {$y + 0.375}] }
            wire metal4 $net [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
        }
    }
}

# Stack a metal1 pin up to metal4
proc stack {net x y} {
    via via1 $net $x $y
    via via2 $net $x $y 1
    via via3 $net $x $y 1
}

# Make each device cell once with the kit's generator
array set made {}
proc device_cell {gencell args} {
    global made
    set key "$gencell $args"
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sky130::$gencell {*}$args]
    }
    return $made($key)
}

# Place an instance by its origin
proc place {cell name x y {orient 0}} {
    load midcol_chargeamp
    box values 0 0 0 0
    getcell $cell {*}[expr {$orient eq "0" ? "" : $orient}] child 0 0 parent [u $x] [u $y]
    identify $name
}

proc bbox_of {cell} {
    lmap v [cellname list property $cell FIXED_BBOX] {expr {$v / 200.0}}
}

# Widen a net's track to reach x
array set span {}
proc reach {net x} {
    global span
    if {[info exists span($net)]} {
        lassign $span($net) a b
        set span($net) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        set span($net) [list $x $x]
    }
}

# Pins found while placing, as net, x, y and the side of the channel
set pins {}

# Map the nets of one half onto the other
array set mirror_net {
    out_p out_n  in_r in_s  gate_r gate_s  fb_p fb_n  sink_p sink_n
    share_pa share_na  share_pb share_nb  fold_p fold_n
}
foreach {a b} [array get mirror_net] { set mirror_net($b) $a }
proc mirror_of {net} {
    global mirror_net
    expr {[info exists mirror_net($net)] ? $mirror_net($net) : $net}
}

# List source and drain strips from the left, s d s d ...
proc strips_of {nf d s} {
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} { lappend strips [expr {$k % 2 ? $d : $s}] }
    return $strips
}

# Mirror row items about the differential axis, keeping each gate net first
proc mirrored {items names} {
    set result {}
    foreach item [lreverse $items] {
        lassign $item kind name spec nets
        if {[dict exists $names $name]} { set name [dict get $names $name] }
        if {$kind in {n p}} {
            set nets [concat [mirror_of [lindex $nets 0]] [lreverse [lmap net [lrange $nets 1 end] {mirror_of $net}]]]
        } else {
            set nets [lmap net $nets {mirror_of $net}]
        }
        lappend result [list $kind $name $spec $nets]
    }
    return $result
}

# Measure an item along its row, with the 0.6 um between guard rings
proc item_width {item} {
    lassign $item kind name spec nets
    switch $kind {
        n - p {
            lassign $spec w l nf
            set cell [device_cell sky130_fd_pr__[expr {$kind eq "n" ? "nfet" : "pfet"}]_g5v0d10v5 w $w l $l nf $nf guard 1]
            lassign [bbox_of $cell] x1 y1 x2 y2
            return [expr {$x2 - $x1 + 0.6}]
        }
        rh { return [expr {13 * 1.82}] }
        jumper { return 3.2 }
        gap { return $spec }
    }
}

# Place one row against the channel, which lies above the row (face up, row top at y_edge)
# or below it (face down, row bottom at y_edge). Returns the row's end and its gaps as name x.
proc place_row {items x0 y_edge face} {
    global pins
    set x $x0
    set group_open 0
    set gaps {}
    set side [expr {$face eq "up" ? 1 : -1}]
    foreach item $items {
        lassign $item kind name spec nets
        set width [item_width $item]
        switch $kind {
            n - p {
                lassign $spec w l nf
                set cell [device_cell sky130_fd_pr__[expr {$kind eq "n" ? "nfet" : "pfet"}]_g5v0d10v5 w $w l $l nf $nf guard 1]
                lassign [bbox_of $cell] bx1 by1 bx2 by2
                set cx [expr {$x - $bx1}]
                set cy [expr {$y_edge - $side * $by2}]
                place $cell $name $cx $cy

                # Join the rings of a group on local interconnect and tie the group once
                if {$group_open} {
                    rect locali [expr {$x - 0.685}] [expr {$y_edge - 0.085}] [expr {$x + 0.085}] [expr {$y_edge + 0.085}]
                } else {
                    set tie_net [expr {$kind eq "n" ? "vss" : "vdda"}]
                    via mcon $tie_net $x $y_edge
                    lappend pins [list $tie_net $x $y_edge $face]
                    set group_open 1
                }

                # Record the source and drain strips
                set pitch [expr {$l + 0.29}]
                set reach [expr {$w > 0.8 ? $w / 2.0 - 0.3 : 0.0}]
                set strips [lrange $nets 1 end]
                for {set k 0} {$k <= $nf} {incr k} {
                    set sx [expr {$cx + ($k - $nf / 2.0) * $pitch}]
                    set sy [expr {$cy + $side * $reach}]
                    lappend pins [list [lindex $strips $k] $sx $sy $face]
                }

                # Join the gates on the channel side and take them to the right ring
                set gy [expr {$cy + $side * ($w / 2.0 + ($kind eq "n" ? 0.275 : 0.32))}]
                set gx1 [expr {$cx + (0.5 - $nf / 2.0) * $pitch - $l / 2.0 + 0.02}]
                set gx2 [expr {$cx + $bx2}]
                wire metal1 [lindex $nets 0] $gx1 [expr {$gy - 0.115}] $gx2 [expr {$gy + 0.115}]
                lappend pins [list [lindex $nets 0] $gx2 $gy $face]
            }
            gap {
                set group_open 0
                lappend gaps $name [expr {$x + $width / 2.0}]
            }
            jumper {
                set group_open 0
                set cell [device_cell sky130_fd_pr__res_generic_po w 1.65 l 1.65 guard 0]
                set cx [expr {$x + $width / 2.0}]
                set cy [expr {$y_edge - $side * 3.6}]
                place $cell $name $cx $cy
                lassign $nets near far
                lappend pins [list $near [expr {$cx - 0.4}] [expr {$cy + $side * 1.9}] $face]
                lappend pins [list $far [expr {$cx + 0.4}] [expr {$cy - $side * 1.9}] $face]
            }
            rh {
                set group_open 0
                set cell [device_cell sky130_fd_pr__res_high_po_0p69 w 0.69 l 7.06 guard 1]
                lassign [bbox_of $cell] bx1 by1 bx2 by2
                set cy [expr {$y_edge - $side * $by2}]
                set ends {}
                for {set k 0} {$k < 13} {incr k} {
                    set cx [expr {$x - $bx1 + $k * ($bx2 - $bx1)}]
                    place $cell ${name}[expr {$k + 1}] $cx $cy
                    lappend ends $cx
                }
                via mcon vss $x $y_edge
                lappend pins [list vss $x $y_edge $face]

                # Join the units in series, alternately at the channel side and the far side
                set near_y [expr {$cy + $side * 4.5275}]
                set far_y [expr {$cy - $side * 4.5275}]
                for {set k 0} {$k < 12} {incr k} {
                    set node [expr {$k == 6 ? "vref" : "div[expr {$k + 1}]"}]
                    set ey [expr {$k % 2 ? $far_y : $near_y}]
                    wire metal1 $node [lindex $ends $k] [expr {$ey - 0.3}] [lindex $ends [expr {$k + 1}]] [expr {$ey + 0.3}]
                }
                lappend pins [list vdda [lindex $ends 0] $far_y $face]
                lappend pins [list vref [expr {([lindex $ends 6] + [lindex $ends 7]) / 2.0}] $near_y $face]
                lappend pins [list vss [lindex $ends 12] $near_y $face]
            }
        }
        set x [expr {$x + $width}]
    }
    return [list $x $gaps]
}

# Open the top cell
cellname rename (UNNAMED) midcol_chargeamp
load midcol_chargeamp
select top cell

# Describe a transistor as kind, name, size and nets
proc mos {kind name w l nf g d s} {
    list $kind $name [list $w $l $nf] [concat $g [strips_of $nf $d $s]]
}

# List the lower row: bias, CMFB and reset switches, sinks, tail and input pair
set lower_left [list \
    [mos n MB0 8 1 1 ibias ibias vss] \
    [mos n MB1 8 1 1 ibias vbp vss] \
    [mos n MB5 8 1 1 ibias vcp vss] \
    [mos n MB10 8 1 1 ibias vbcm vss] \
    [mos n MB4 2 4 1 vcn vcn vss] \
    [mos n MB8 3.84 2 1 vbcm vbcm vss] \
    {jumper XRJ3 {} {cmfb_gate cmfb}} \
]
set lower_half [list \
    [mos n MS11 0.5 0.5 1 p2_b share_pb share_pb] \
    [mos n MS6 1 0.5 1 cmfb_p2 vbcm share_pb] \
    [mos n MS5 2 0.5 1 p2_late vref share_pa] \
    [mos n MS9 0.5 0.5 1 p1_b cmfb cmfb] \
    [mos n MS2 1 0.5 1 cmfb_p1 cmfb share_pb] \
    [mos n MS1 2 0.5 1 p1_late out_p share_pa] \
    {gap vss_l 2.5 {}} \
    [mos n MR3 5 0.5 1 amp_rst_b in_r in_r] \
    [mos n MR1 10 0.5 1 amp_rst out_p in_r] \
    {jumper XRJ1 {} {gate_r in_r}} \
    {gap in_r_a 2.5 {}} \
    [mos n MF1 10 0.5 1 rst_late fb_p vref] \
    [mos n MX1 10 0.5 2 xfer out_p fb_p] \
    {gap fb_p 2.5 {}} \
    [mos n MN3 10 2 2 cmfb_gate sink_p vss] \
    [mos n MN1 10 0.5 2 vcn out_p sink_p] \
    {gap in_s_b 2.5 {}} \
]
set lower_names {MS11 MS12 MS6 MS8 MS5 MS7 MS9 MS10 MS2 MS4 MS1 MS3 vss_l vss_r MR3 MR4 MR1 MR2
    XRJ1 XRJ2 in_r_a in_s_a MF1 MF2 MX1 MX3 fb_p fb_n MN3 MN4 MN1 MN2 in_s_b in_r_b}

# Put the input pair ABBA with a dummy at each end, between the two halves of the tail
set lower_centre [list \
    [mos n MT1 10 1 4 ibias tail vss] \
    [mos n XMD1 10 0.5 2 vss vss vss] \
    [mos n M1a 10 0.5 4 gate_r fold_p tail] \
    [mos n M2a 10 0.5 4 gate_s fold_n tail] \
    [mos n M2b 10 0.5 4 gate_s fold_n tail] \
    [mos n M1b 10 0.5 4 gate_r fold_p tail] \
    [mos n XMD2 10 0.5 2 vss vss vss] \
    [mos n MT2 10 1 4 ibias tail vss] \
]
set lower_right [list \
    [mos n ML1 2 0.5 1 amp_rst rst_early_b vss] \
    [mos n ML3 2 0.5 1 rst_early_b rst_late vss] \
    [mos n ML5 2 0.5 1 amp_rst xfer vss] \
    [mos n ML6 2 0.5 1 rst_late xfer vss] \
    [mos n ML9 2 0.5 1 xfer xfer_b vss] \
    [mos n ML11 1 0.5 1 cmfb_p1 p1_b vss] \
    [mos n ML13 1 0.5 1 p1_b p1_late vss] \
    [mos n ML15 1 0.5 1 cmfb_p2 p2_b vss] \
    [mos n ML17 1 0.5 1 p2_b p2_late vss] \
    {gap {} 2.0 {}} \
    {rh XRD {} {}} \
]

# List the upper row: bias, transfer gates, cascodes and folding sources
set upper_left [list \
    [mos p MB2 16 2 1 vbp vbp vdda] \
    [mos p MB3 16 2 1 vbp vcn vdda] \
    [mos p MB6 3 2 1 vcp vcp vdda] \
    [mos p MB7 16 2 2 vbp vbcm_casc vdda] \
    [mos p MB9 16 0.5 1 vcp vbcm vbcm_casc] \
]
set upper_half [list \
    [mos p MX2 10 0.5 4 xfer_b fb_p out_p] \
    [mos p MP3 10 0.5 4 vcp out_p fold_p] \
    [mos p MP1 20 2 8 vbp fold_p vdda] \
]
set upper_names {MX2 MX4 MP3 MP4 MP1 MP2}
set upper_right [list \
    [mos p ML2 4 0.5 1 amp_rst rst_early_b vdda] \
    [mos p ML4 4 0.5 1 rst_early_b rst_late vdda] \
    [mos p ML7 8 0.5 1 amp_rst nor_mid vdda] \
    [mos p ML8 8 0.5 1 rst_late xfer nor_mid] \
    [mos p ML10 4 0.5 1 xfer xfer_b vdda] \
    [mos p ML12 2 0.5 1 cmfb_p1 p1_b vdda] \
    [mos p ML14 2 0.5 1 p1_b p1_late vdda] \
    [mos p ML16 2 0.5 1 cmfb_p2 p2_b vdda] \
    [mos p ML18 2 0.5 1 p2_b p2_late vdda] \
]

proc row_width {items} {
    set width 0
    foreach item $items { set width [expr {$width + [item_width $item]}] }
    return $width
}

# Order the channel tracks from the upper row down; nets of one entry share a track on either side of the axis
set tracks {
    {out_p out_n} cmfb {share_pa share_na} {share_pb share_nb} vdda vbp vcp vbcm_casc
    fold_p fold_n nor_mid xfer_b xfer rst_early_b rst_late amp_rst amp_rst_b
    p1_b p1_late cmfb_p1 p2_b p2_late cmfb_p2 vbcm vcn ibias {sink_p sink_n} cmfb_gate
    tail gate_r gate_s vref {fb_p fb_n} in_r in_s vss
}
set track_pitch 0.8

# Place both rows about the differential axis at x = 0
set y_low 172.0
set channel_bottom [expr {$y_low + 1.2}]
set y_up [expr {$channel_bottom + [llength $tracks] * $track_pitch + 1.0}]
set track_y {}
set y [expr {$y_up - 1.0 - $track_pitch / 2.0}]
foreach entry $tracks {
    foreach net $entry { dict set track_y $net $y }
    set y [expr {$y - $track_pitch}]
}

set lower_right_half [mirrored $lower_half $lower_names]
set half [expr {[row_width $lower_half] + [row_width $lower_centre] / 2.0}]
set x_start [expr {-$half - [row_width $lower_left]}]
set x_start_lower $x_start
set lower [concat $lower_left $lower_half $lower_centre $lower_right_half $lower_right]
lassign [place_row $lower $x_start $y_low up] lower_end lower_gaps

set half [row_width $upper_half]
set x_start [expr {-$half - [row_width $upper_left]}]
set upper [concat $upper_left $upper_half [mirrored $upper_half $upper_names] $upper_right]
lassign [place_row $upper $x_start $y_up down] upper_end
puts "rows: [llength $lower] items below the channel, [llength $upper] above"

# Place a MIM unit centred on its capacitor; flip puts its bottom-plate strip on the left.
# Returns the strip's x and the half size.
proc cap_unit {name w x y flip} {
    set cell [device_cell sky130_fd_pr__cap_mim_m3_1 w $w l $w]
    place $cell $name [expr {$flip ? $x - 0.73 : $x + 0.73}] $y [expr {$flip ? "h" : "0"}]
    set a [expr {$w / 2.0}]
    return [list [expr {$flip ? $x - $a - 1.4 : $x + $a + 1.4}] $a]
}

# Short both plates of a dummy unit through its own strip
proc dummy_unit {name x y flip} {
    lassign [cap_unit $name 22.2 $x $y $flip] sx a
    set edge [expr {$flip ? $x - $a + 0.3 : $x + $a - 0.3}]
    wire metal4 vss $edge [expr {$y - 3}] [expr {$sx + ($flip ? -0.24 : 0.24)}] [expr {$y + 3}]
    return $sx
}

# Run a lane from a band to its track: metal4, one metal3 jog, metal4 onto the track
proc lane {net x1 y1 x2 y2 y_jog} {
    if {abs($x1 - $x2) < 0.01} {
        wire metal4 $net [expr {$x1 - 0.25}] $y1 [expr {$x1 + 0.25}] $y2
    } else {
        wire metal4 $net [expr {$x1 - 0.25}] $y1 [expr {$x1 + 0.25}] $y_jog
        via via3 $net $x1 $y_jog
        wire metal3 $net [expr {min($x1, $x2) - 0.2}] [expr {$y_jog - 0.2}] [expr {max($x1, $x2) + 0.2}] [expr {$y_jog + 0.2}]
        via via3 $net $x2 $y_jog
        wire metal4 $net [expr {$x2 - 0.25}] $y_jog [expr {$x2 + 0.25}] $y2
    }
    via via3 $net $x2 $y2
}

# Place C_in and C_f of both sides in one common-centroid array inside a ring of dummies
set ya 98.0
set col_x {-64.0 -38.5 -13.5 13.5 38.5 64.0}
set col_flip {1 1 0 1 0 0}
set row_y [list [expr {$ya + 36}] [expr {$ya + 12}] [expr {$ya - 12}] [expr {$ya - 36}]]
set inner {
    1 1 XCI1 22.2 in_r bus_r   1 2 XCF1 19.85 in_r fb_p   1 3 XCF3 19.85 in_s fb_n   1 4 XCI3 22.2 in_s bus_s
    2 1 XCI4 22.2 in_s bus_s   2 2 XCF4 19.85 in_s fb_n   2 3 XCF2 19.85 in_r fb_p   2 4 XCI2 22.2 in_r bus_r
}
set plate_x {}
foreach {row col name w top bottom} $inner {
    set x [lindex $col_x $col]
    set y [lindex $row_y $row]
    cap_unit $name $w $x $y [lindex $col_flip $col]
    dict set plate_x $row $col [list $x [expr {$w / 2.0}] $top $bottom]
}

# Place the dummy ring and join it on its bottom plates
set dummies 0
set dummy_strip {}
foreach row {0 1 2 3} {
    foreach col {0 1 2 3 4 5} {
        if {$row in {1 2} && $col in {1 2 3 4}} continue
        set x [lindex $col_x $col]
        set y [lindex $row_y $row]
        dict set dummy_strip $row $col [dummy_unit XCD[incr dummies] $x $y [lindex $col_flip $col]]
    }
}
foreach row {0 3} {
    set y [lindex $row_y $row]
    for {set col 0} {$col < 5} {incr col} {
        wire metal3 vss [expr {[lindex $col_x $col] + 10}] [expr {$y - 3}] [expr {[lindex $col_x [expr {$col + 1}]] - 10}] [expr {$y + 3}]
    }
}
foreach col {0 5} {
    set x [lindex $col_x $col]
    for {set row 0} {$row < 3} {incr row} {
        wire metal3 vss [expr {$x - 3}] [expr {[lindex $row_y $row] - 10}] [expr {$x + 3}] [expr {[lindex $row_y [expr {$row + 1}]] + 10}]
    }
}
set array_top [expr {$ya + 36 + 11.3}]
set array_bottom [expr {$ya - 36 - 11.3}]

# Join each row's pair of top plates across their gap and take them out through the dummy rows
foreach {row pair} {1 {1 2} 1 {3 4} 2 {1 2} 2 {3 4}} {
    lassign [dict get $plate_x $row [lindex $pair 0]] xa aa net
    lassign [dict get $plate_x $row [lindex $pair 1]] xb ab
    set y [lindex $row_y $row]
    wire metal4 $net [expr {$xa + $aa - 0.5}] [expr {$y - 2}] [expr {$xb - $ab + 0.5}] [expr {$y + 2}]
}
set gap_l [expr {([lindex $col_x 1] + [lindex $col_x 2]) / 2.0}]
set gap_r [expr {-$gap_l}]
set side_x 78.0
set under_y [expr {$array_bottom - 3.8}]
foreach {net x from} [list in_r $gap_l 1 in_s $gap_r 1 in_s $gap_l 2 in_r $gap_r 2] {
    set y [lindex $row_y $from]
    if {$from == 1} {
        wire metal4 $net [expr {$x - 0.25}] $y [expr {$x + 0.25}] [expr {$array_top + 1.0}]
    } else {
        set sx [expr {$x < 0 ? -$side_x : $side_x}]
        wire metal4 $net [expr {$x - 0.25}] $under_y [expr {$x + 0.25}] $y
        via via3 $net $x $under_y
        wire metal3 $net [expr {min($x, $sx) - 0.2}] [expr {$under_y - 0.2}] [expr {max($x, $sx) + 0.2}] [expr {$under_y + 0.2}]
        via via3 $net $sx $under_y
        wire metal4 $net [expr {$sx - 0.25}] $under_y [expr {$sx + 0.25}] [expr {$array_top + 1.0}]
    }
}

# Take the bottom plates on metal2 under their columns, buses to bars below and feedback nodes to bars above.
# The via2 must stay off the capacitor, so each lane runs under the margin on the strip side.
set bars {bus_r {} bus_s {} fb_p {} fb_n {}}
foreach {row col} {1 1 2 1 1 2 2 2 1 3 2 3 1 4 2 4} {
    lassign [dict get $plate_x $row $col] x a top net
    set y [lindex $row_y $row]
    set out [expr {[lindex $col_flip $col] ? -1 : 1}]
    set lx [expr {$x + $out * ($a + ($row == 1 ? 0.4 : 1.0))}]
    set bar_y [dict get {bus_r -1.6 bus_s -2.6 fb_p 1.6 fb_n 2.6} $net]
    set bar_y [expr {$bar_y < 0 ? $array_bottom + $bar_y : $array_top + $bar_y}]
    via via2 $net $lx $y
    wire metal2 $net [expr {$lx - 0.15}] $y [expr {$lx + 0.15}] $bar_y
    via via2 $net $lx $bar_y
    dict lappend bars $net $lx
}
foreach net {bus_r bus_s fb_p fb_n} {
    set xs [dict get $bars $net]
    set bar_y [dict get {bus_r -1.6 bus_s -2.6 fb_p 1.6 fb_n 2.6} $net]
    set bar_y [expr {$bar_y < 0 ? $array_bottom + $bar_y : $array_top + $bar_y}]
    dict set bar_at $net [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $bar_y]
    wire metal3 $net [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$bar_y - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$bar_y + 0.2}]
}

# Place the reference decoupling beside the array, bottom plates on the dummy ring
set cr_x 96.0
foreach {name x flip} [list XCR1 -$cr_x 0 XCR2 $cr_x 1] {
    lassign [cap_unit $name 22.2 $x $ya $flip] sx a
    set ring_x [expr {$x < 0 ? [lindex $col_x 0] - 11.1 - 1.66 : [lindex $col_x 5] + 11.1 + 1.66}]
    set plate_edge [expr {$x < 0 ? $x + $a + 1.66 : $x - $a - 1.66}]
    wire metal3 vss $plate_edge [expr {$ya - 3}] $ring_x [expr {$ya + 3}]
}

# Run the array's lanes up through the gaps of the lower row, mirrored pairs on one jog level
set row_bottom $y_low
foreach item $lower {
    if {[lindex $item 0] in {n p}} {
        lassign [lindex $item 2] w l nf
        set cell [device_cell sky130_fd_pr__[expr {[lindex $item 0] eq "n" ? "nfet" : "pfet"}]_g5v0d10v5 w $w l $l nf $nf guard 1]
        set row_bottom [expr {min($row_bottom, $y_low + 2 * [lindex [bbox_of $cell] 1])}]
    }
}
set row_bottom [expr {min($row_bottom, $y_low - 12.35)}]
set dummy_top [expr {[lindex $row_y 0] + 11.1 + 0.14}]
set lower_first [expr {$x_start_lower - 1.5}]
set lower_last [expr {$lower_end + 1.0}]
set level 0
foreach {net x y target} [list \
    in_r $gap_l [expr {$array_top + 1}] in_r_a      in_s $gap_r [expr {$array_top + 1}] in_s_a \
    in_s -$side_x [expr {$array_top + 1}] in_s_b    in_r $side_x [expr {$array_top + 1}] in_r_b \
    fb_p [lindex [dict get $bar_at fb_p] 0] [lindex [dict get $bar_at fb_p] 2] fb_p \
    fb_n [lindex [dict get $bar_at fb_n] 1] [lindex [dict get $bar_at fb_n] 2] fb_n \
    vss [dict get $dummy_strip 0 0] $dummy_top vss_l     vss [dict get $dummy_strip 0 5] $dummy_top vss_r \
    vref -$cr_x [expr {$ya + 10.5}] $lower_first    vref $cr_x [expr {$ya + 10.5}] $lower_last \
] {
    set y_jog [expr {$array_top + 4.0 + ($level / 2) * 1.0}]
    incr level
    set tx [expr {[dict exists $lower_gaps $target] ? [dict get $lower_gaps $target] : $target}]
    if {$y != $dummy_top && ($net in {fb_p fb_n})} { via via3 $net $x $y }
    lane $net $x $y $tx [dict get $track_y $net] $y_jog
    reach $net $tx
}
if {$array_top + 4.0 + 5 > $row_bottom - 0.5} {
    puts stderr "bottom lanes reach the lower row"
    exit 1
}

# Place the CMFB capacitors above the upper row, mirrored, with lanes straight down to the channel
set upper_top $y_up
foreach item $upper {
    if {[lindex $item 0] in {n p}} {
        lassign [lindex $item 2] w l nf
        set cell [device_cell sky130_fd_pr__pfet_g5v0d10v5 w $w l $l nf $nf guard 1]
        set upper_top [expr {max($upper_top, $y_up + 2 * [lindex [bbox_of $cell] 3])}]
    }
}
set y_tb [expr {$upper_top + 4.0 + 7.2}]
foreach {name x flip top bottom} {XCS1 -31 1 share_pb share_pa  XCC1 -9 1 cmfb out_p  XCC2 9 0 cmfb out_n  XCS2 31 0 share_nb share_na} {
    lassign [cap_unit $name 14 $x $y_tb $flip] sx a
    lane $top $x [expr {$y_tb - $a + 0.5}] $x [dict get $track_y $top] 0
    lane $bottom $sx [expr {$y_tb - $a - 0.1}] $sx [dict get $track_y $bottom] 0
    reach $top $x
    reach $bottom $sx
    if {$bottom in {out_p out_n}} {
        wire metal4 $bottom [expr {$sx - 0.25}] [expr {$y_tb + $a}] [expr {$sx + 0.25}] [expr {$y_tb + $a + 3.0}]
        dict set port_at $bottom [list metal4 [expr {$sx - 0.25}] [expr {$y_tb + $a + 2.0}] [expr {$sx + 0.25}] [expr {$y_tb + $a + 3.0}]]
    }
}

# Take every pin to its track: metal4 from the lower row, metal2 from the upper row
foreach pin $pins {
    lassign $pin net x y face
    set x [expr {round($x * 200) / 200.0}]
    set y [expr {round($y * 200) / 200.0}]
    set ty [dict get $track_y $net]
    if {$face eq "up"} {
        stack $net $x $y
        wire metal4 $net [expr {$x - 0.17}] $y [expr {$x + 0.17}] $ty
        via via3 $net $x $ty
    } else {
        via via1 $net $x $y
        wire metal2 $net [expr {$x - 0.15}] $y [expr {$x + 0.15}] $ty
        via via2 $net $x $ty
    }
    reach $net $x
}

# Draw the tracks
foreach net [array names span] {
    lassign $span($net) a b
    set ty [dict get $track_y $net]
    wire metal3 $net [expr {$a - 0.2}] [expr {$ty - 0.2}] [expr {$b + 0.2}] [expr {$ty + 0.2}]
}

# Label the ports: supplies and bias at the left end, switch phases at the right, buses on their bars
set x_left [expr {min($x_start_lower, -$cr_x - 11.3) - 3.0}]
set x_right [expr {max($lower_end, $cr_x + 11.3) + 3.0}]
foreach net {vdda vss ibias} {
    set ty [dict get $track_y $net]
    lassign $span($net) a b
    wire metal3 $net $x_left [expr {$ty - 0.2}] $a [expr {$ty + 0.2}]
    dict set port_at $net [list metal3 $x_left [expr {$ty - 0.2}] [expr {$x_left + 1.0}] [expr {$ty + 0.2}]]
}
foreach net {amp_rst amp_rst_b cmfb_p1 cmfb_p2} {
    set ty [dict get $track_y $net]
    lassign $span($net) a b
    wire metal3 $net $b [expr {$ty - 0.2}] $x_right [expr {$ty + 0.2}]
    dict set port_at $net [list metal3 [expr {$x_right - 1.0}] [expr {$ty - 0.2}] $x_right [expr {$ty + 0.2}]]
}
foreach net {bus_r bus_s} {
    lassign [dict get $bar_at $net] a b y
    dict set port_at $net [list metal3 [expr {$a - 0.3}] [expr {$y - 0.2}] [expr {$a + 0.7}] [expr {$y + 0.2}]]
}
set index 0
foreach net {bus_s bus_r amp_rst amp_rst_b cmfb_p1 cmfb_p2 ibias out_p out_n vdda vss} {
    lassign [dict get $port_at $net] layer x1 y1 x2 y2
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    label $net c $layer
    port make [incr index]
}

# Refuse two nets that touch or crowd each other on one metal
set spacing {metal1 0.14 metal2 0.14 metal3 0.3 metal4 0.3 metal5 1.6}
set clashes 0
foreach layer [array names shapes] {
    set gap [dict get $spacing $layer]
    set list [lsort -real -index 0 $shapes($layer)]
    set count [llength $list]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $list $i] ax1 ay1 ax2 ay2 anet
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $list $j] bx1 by1 bx2 by2 bnet
            if {$bx1 >= $ax2 + $gap - 0.001} break
            if {$anet eq $bnet} continue
            if {$by1 < $ay2 + $gap - 0.001 && $ay1 < $by2 + $gap - 0.001} {
                if {[incr clashes] <= 20} {
                    puts stderr "$layer clash: $anet ($ax1 $ay1 $ax2 $ay2) and $bnet ($bx1 $by1 $bx2 $by2)"
                }
            }
        }
    }
}
puts "channel: [llength $pins] pins on [llength $tracks] tracks, clashes = $clashes"

# Save, write the GDS and check
load midcol_chargeamp
select top cell
lassign [box values] bx1 by1 bx2 by2
puts "midcol_chargeamp: [format %.2f [expr {($bx2 - $bx1) / 200.0}]] um by [format %.2f [expr {($by2 - $by1) / 200.0}]] um"
set root [pwd]
cd $out_dir
save midcol_chargeamp

# Write the GDS before the check, which leaves a DRC output style loaded
gds write midcol_chargeamp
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
cd $root
if {$errors > 0 || $clashes > 0} { exit 1 }
quit -noprompt
