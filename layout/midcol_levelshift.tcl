# midcol level shifter layout

set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out_dir

drc off
snap internal
cellname rename (UNNAMED) midcol_levelshift
load midcol_levelshift

proc units {value} { return [expr {round($value * 200)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [units $x1] [units $y1] [units $x2] [units $y2]
    paint $layer
}

# Columns of one PMOS over one NMOS, named as in the schematic. The input
# inverter stands alone in the vdd_logic well, and the two buffer chains sit
# on either side of the latch so that out and out_b see alike wiring.
set columns {
    mpi mni
    mp4 mn4
    mp3 mn3
    mpa mnu
    mpb mnd
    mp1 mn1
    mp2 mn2
}

# Device sizes, with the gate and drain net of each
array set device {
    mpi {p 2 0.5 1 in in_b}
    mni {n 1 0.5 1 in in_b}
    mpa {p 0.5 1 1 node node_b}
    mnu {n 4 0.5 1 in node_b}
    mpb {p 0.5 1 1 node_b node}
    mnd {n 4 0.5 1 in_b node}
    mp1 {p 3 0.5 1 node mid}
    mn1 {n 1.2 0.5 1 node mid}
    mp2 {p 4 0.5 4 mid out}
    mn2 {n 3 0.5 2 mid out}
    mp3 {p 3 0.5 1 node_b mid_b}
    mn3 {n 1.2 0.5 1 node_b mid_b}
    mp4 {p 4 0.5 4 mid_b out_b}
    mn4 {n 3 0.5 2 mid_b out_b}
}

# Channel tracks on metal2, top down; nets that never overlap share one
array set track_index {mid_b 0 node 0 node_b 1 mid 1 in 2 in_b 3}
set track_count 4
set track_pitch 0.7
set track_width 0.32

# Wide wiring for the row-line outputs
array set drain_m3_width {out 1.2 out_b 1.2}
set default_m3_width 0.42

set column_gap 1.0
set well_gap 3.5
set channel_height [expr {($track_count - 1) * $track_pitch + 1.2}]

# Generate a device with its guard ring and return the ring outline
# Magic drops a copy placed exactly over an identical one, so each size is
# made once and every copy is set down at its own spot before it is moved.
array set made {}
set generated 0
proc generate {name} {
    global device made generated generated_x
    lassign $device($name) type w l nf

    # Contact the gates on the channel side only, so the source strips run
    # straight out to the ring's far side, which carries metal1
    if {$type eq "p"} {
        set options {topc 0 botc 1 viagt 100}
    } else {
        set options {topc 1 botc 0 viagb 100}
    }
    set key [list $type $w $l $nf]
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sky130::sky130_fd_pr__${type}fet_g5v0d10v5 \
            w $w l $l nf $nf guard 1 {*}$options]
    }

    # Set the copy down apart, then name it as in the schematic
    load midcol_levelshift
    set generated_x($name) [expr {-20.0 * [incr generated]}]
    set x0 [units $generated_x($name)]
    box values $x0 0 $x0 0
    set instance [getcell $made($key)]
    select cell $instance
    identify $name
    select clear
    return [lmap v [cellname property $made($key) FIXED_BBOX] {expr {$v * 0.005}}]
}

# Move a device so that its origin lands on x, y
proc place {name fixed x y} {
    global generated_x
    lassign $fixed fx1 fy1
    set dx [units [expr {$x + $fx1 - $generated_x($name)}]]
    set dy [units [expr {$y + $fy1}]]
    select cell $name
    if {$dx > 0} { move e $dx } elseif {$dx < 0} { move w [expr {-$dx}] }
    if {$dy > 0} { move n $dy } elseif {$dy < 0} { move s [expr {-$dy}] }
    select clear
}

# Generate every device and size the columns
array set fixed {}
set column_list {}
foreach {p n} $columns {
    set fixed($p) [generate $p]
    set fixed($n) [generate $n]
    set half 0
    foreach dev [list $p $n] {
        lassign $fixed($dev) fx1 fy1 fx2 fy2
        set half [expr {max($half, $fx2)}]
    }
    lappend column_list [list $p $n $half]
}

# Place the columns left to right, the logic well apart from the vdda well
set x 1.0
set index 0
array set column_x {}
foreach column $column_list {
    lassign $column p n half
    if {$index == 1} {
        set x [expr {$x + $well_gap - $column_gap}]
    }
    set x [expr {$x + $half}]
    set column_x($p) $x
    set column_x($n) $x
    set x [expr {$x + $half + $column_gap}]
    incr index
}

# Rows: every ring faces the channel, NMOS tops and PMOS bottoms in line
set n_height 0
set p_height 0
foreach {p n} $columns {
    set n_height [expr {max($n_height, [lindex $fixed($n) 3] - [lindex $fixed($n) 1])}]
    set p_height [expr {max($p_height, [lindex $fixed($p) 3] - [lindex $fixed($p) 1])}]
}
set y_vss 1.0
set y_n_top [expr {$y_vss + $n_height}]
set channel_bottom [expr {$y_n_top + 0.145}]
set channel_top [expr {$channel_bottom + $channel_height}]
set y_p_bottom [expr {$channel_top + 0.475}]
set y_vdda [expr {$y_p_bottom + $p_height}]

foreach {p n} $columns {
    set origin_y($p) [expr {$y_p_bottom - [lindex $fixed($p) 1]}]
    set origin_y($n) [expr {$y_n_top - [lindex $fixed($n) 3]}]
    place $p $fixed($p) $column_x($p) $origin_y($p)
    place $n $fixed($n) $column_x($n) $origin_y($n)
}

# Track centres, top down
for {set k 0} {$k < $track_count} {incr k} {
    set track_y($k) [expr {$channel_top - 0.6 - $k * $track_pitch}]
}
array set track_span {}
proc tap_track {net x} {
    global track_span
    lappend track_span($net) $x
}

# Find the diffusion of a placed device
# With gate contacts on one side only, the generator moves the diffusion
# 0.18 um (PMOS) or 0.155 um (NMOS) off the ring's centre, away from them.
proc diffusion {name} {
    global device origin_y
    lassign $device($name) type w l nf
    set centre [expr {$origin_y($name) + ($type eq "p" ? 0.18 : -0.155)}]
    return [list [expr {$centre - $w / 2.0}] [expr {$centre + $w / 2.0}]]
}

# Find the centre of source or drain strip k
proc strip_x {name k} {
    global device column_x
    lassign $device($name) type w l nf
    set pitch [expr {$l + 0.29}]
    return [expr {$column_x($name) + ($k - $nf / 2.0) * $pitch}]
}

# Join the gate pads and run a stub into the channel to the gate's track
# The stub keeps to the left of the column, clear of the drain's metal3, so
# that no stage's input lies under its own output.
proc gate {name} {
    global device column_x track_index track_y stub_offset
    lassign $device($name) type w l nf gate_net
    lassign [diffusion $name] d1 d2
    set pad_y [expr {$type eq "p" ? $d1 - 0.32 : $d2 + 0.275}]
    set x [expr {$column_x($name) - $stub_offset($name)}]
    set x1 [expr {min([strip_x $name 0] + 0.145, $x - 0.16)}]
    set x2 [expr {[strip_x $name $nf] - 0.145}]
    rect metal1 $x1 [expr {$pad_y - 0.115}] $x2 [expr {$pad_y + 0.115}]
    set ty $track_y($track_index($gate_net))
    if {$type eq "p"} {
        rect metal1 [expr {$x - 0.16}] [expr {$ty - 0.16}] [expr {$x + 0.16}] $pad_y
    } else {
        rect metal1 [expr {$x - 0.16}] $pad_y [expr {$x + 0.16}] [expr {$ty + 0.16}]
    }
    rect via1 [expr {$x - 0.13}] [expr {$ty - 0.13}] [expr {$x + 0.13}] [expr {$ty + 0.13}]
    tap_track $gate_net $x
}

# Tie the source strips to the ring's metal1 side
proc sources {name} {
    global device origin_y fixed
    lassign $device($name) type w l nf
    lassign [diffusion $name] d1 d2
    set ring_top [expr {$origin_y($name) + [lindex $fixed($name) 3]}]
    set ring_bottom [expr {$origin_y($name) + [lindex $fixed($name) 1]}]
    for {set k 0} {$k <= $nf} {incr k 2} {
        set x [strip_x $name $k]
        if {$type eq "p"} {
            rect metal1 [expr {$x - 0.115}] [expr {$d2 - 0.1}] [expr {$x + 0.115}] $ring_top
        } else {
            rect metal1 [expr {$x - 0.115}] $ring_bottom [expr {$x + 0.115}] [expr {$d1 + 0.1}]
        }
    }
}

# Gather the drain strips on a metal2 bar at the channel side and return its span
proc drains {name x_m3 half} {
    global device drain_m3_width
    lassign $device($name) type w l nf gate_net drain_net
    lassign [diffusion $name] d1 d2
    set height 0.32
    if {[info exists drain_m3_width($drain_net)]} {
        set height [expr {min($w - 0.3, 2.0)}]
    }
    if {$type eq "p"} {
        set y1 [expr {max($d1 + 0.1, ($d1 + $d2 - $height) / 2.0)}]
        set y2 [expr {$y1 + $height}]
    } else {
        set y2 [expr {min($d2 - 0.1, ($d1 + $d2 + $height) / 2.0)}]
        set y1 [expr {$y2 - $height}]
    }
    set xs {}
    for {set k 1} {$k <= $nf} {incr k 2} {
        set x [strip_x $name $k]
        rect metal1 [expr {$x - 0.16}] $y1 [expr {$x + 0.16}] $y2
        rect via1 [expr {$x - 0.13}] [expr {$y1 + 0.03}] [expr {$x + 0.13}] [expr {$y2 - 0.03}]
        lappend xs $x
    }
    set x1 [expr {min([tcl::mathfunc::min {*}$xs] - 0.16, $x_m3 - $half)}]
    set x2 [expr {max([tcl::mathfunc::max {*}$xs] + 0.16, $x_m3 + $half)}]
    rect metal2 $x1 $y1 $x2 $y2
    return [list $y1 $y2]
}

# Wire each column: gates, sources, and the drains joined on metal3
set labels {}
foreach {p n} $columns {
    set offset [expr {[lindex $device($p) 3] > 1 ? 0.9 : 0.5}]
    set stub_offset($p) $offset
    set stub_offset($n) $offset
    foreach dev [list $p $n] {
        gate $dev
        sources $dev
    }
    lassign $device($p) type w l nf gate_net drain_net
    set x_m3 [expr {$nf == 1 ? [strip_x $n 1] : $column_x($p) + 0.3}]
    set width [expr {[info exists drain_m3_width($drain_net)] ? $drain_m3_width($drain_net) : $default_m3_width}]
    set half [expr {$width / 2.0}]
    lassign [drains $p $x_m3 $half] p1 p2
    lassign [drains $n $x_m3 $half] n1 n2
    rect metal3 [expr {$x_m3 - $half}] [expr {$n1 - 0.1}] [expr {$x_m3 + $half}] [expr {$p2 + 0.1}]
    foreach {y1 y2} [list $p1 $p2 $n1 $n2] {
        rect via2 [expr {$x_m3 - $half + 0.07}] [expr {$y1 + 0.02}] [expr {$x_m3 + $half - 0.07}] [expr {$y2 - 0.02}]
    }
    if {[info exists track_index($drain_net)]} {
        set ty $track_y($track_index($drain_net))
        rect via2 [expr {$x_m3 - 0.14}] [expr {$ty - 0.14}] [expr {$x_m3 + 0.14}] [expr {$ty + 0.14}]
        tap_track $drain_net $x_m3
    } else {
        lappend labels [list $drain_net metal3 [expr {$x_m3 - $half}] [expr {$channel_bottom + 0.2}] \
            [expr {$x_m3 + $half}] [expr {$channel_top - 0.2}]]
    }
}

# Draw each track over its taps, and refuse two nets on one stretch
array set used {}
foreach net [array names track_span] {
    set k $track_index($net)
    set x1 [expr {[tcl::mathfunc::min {*}$track_span($net)] - 0.3}]
    set x2 [expr {[tcl::mathfunc::max {*}$track_span($net)] + 0.3}]
    if {$net eq "in"} { set x1 0.0 }
    foreach other [array names used] {
        lassign $used($other) ok ox1 ox2
        if {$ok == $k && $x1 < $ox2 + 0.3 && $ox1 < $x2 + 0.3} {
            puts stderr "track clash between $net and $other"
            exit 1
        }
    }
    set used($net) [list $k $x1 $x2]
    set ty $track_y($k)
    rect metal2 $x1 [expr {$ty - $track_width / 2.0}] $x2 [expr {$ty + $track_width / 2.0}]
}
lassign $used(in) k x1 x2
set ty $track_y($k)
lappend labels [list in metal2 $x1 [expr {$ty - $track_width / 2.0}] [expr {$x1 + 1.0}] [expr {$ty + $track_width / 2.0}]]

# Supply rails, each ring's metal1 side carried out to its rail, the
# logic well's ring apart
lassign [lindex $column_list 0] p0 n0 half0
lassign [lindex $column_list 1] p1 n1 half1
lassign [lindex $column_list end] pe ne halfe
set left [expr {$column_x($p0) - $half0 - 0.145}]
set logic_right [expr {$column_x($p0) + $half0 + 0.145}]
set vdda_left [expr {$column_x($p1) - $half1 - 0.145}]
set right [expr {$column_x($pe) + $halfe + 0.145}]
foreach {net x1 x2 y1 y2} [list \
    vdda $vdda_left $right $y_vdda [expr {$y_vdda + 0.6}] \
    vdd_logic $left $logic_right $y_vdda [expr {$y_vdda + 0.6}] \
    vss $left $right [expr {$y_vss - 0.6}] $y_vss] {
    rect metal1 $x1 $y1 $x2 $y2
    lappend labels [list $net metal1 $x1 $y1 $x2 $y2]
}
foreach {p n} $columns {
    set x1 [expr {$column_x($p) + [lindex $fixed($p) 0] - 0.145}]
    set x2 [expr {$column_x($p) + [lindex $fixed($p) 2] + 0.145}]
    rect metal1 $x1 [expr {$origin_y($p) + [lindex $fixed($p) 3] - 0.115}] $x2 $y_vdda
    set x1 [expr {$column_x($n) + [lindex $fixed($n) 0] - 0.145}]
    set x2 [expr {$column_x($n) + [lindex $fixed($n) 2] + 0.145}]
    rect metal1 $x1 $y_vss $x2 [expr {$origin_y($n) + [lindex $fixed($n) 1] + 0.115}]
}

# Join the wells of neighbouring vdda PMOS over their common height
set vdda_columns [lrange $column_list 1 end]
for {set k 0} {$k < [llength $vdda_columns] - 1} {incr k} {
    lassign [lindex $vdda_columns $k] left_device
    lassign [lindex $vdda_columns [expr {$k + 1}]] right_device
    set top [expr {min($origin_y($left_device) + [lindex $fixed($left_device) 3], $origin_y($right_device) + [lindex $fixed($right_device) 3]) + 0.475}]
    rect nwell $column_x($left_device) [expr {$y_p_bottom - 0.475}] $column_x($right_device) $top
}

# Label the ports
set index 0
foreach item $labels {
    lassign $item name layer x1 y1 x2 y2
    box values [units $x1] [units $y1] [units $x2] [units $y2]
    label $name c $layer
    port make [incr index]
}

# Save, check and write GDS
select top cell
set bbox [box values]
set outline_w [expr {([lindex $bbox 2] - [lindex $bbox 0]) * 0.005}]
set outline_h [expr {([lindex $bbox 3] - [lindex $bbox 1]) * 0.005}]
puts "midcol_levelshift: [format %.2f $outline_w] um by [format %.2f $outline_h] um"
set root [pwd]
cd $out_dir
writeall force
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
gds write midcol_levelshift
cd $root
if {$errors > 0} { exit 1 }
quit -noprompt
