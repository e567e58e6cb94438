# midcol column processor layout

set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out_dir
set pitch 15.0

drc off
snap internal
cellname rename (UNNAMED) midcol_colproc
load midcol_colproc
select top cell

# Every shape is given in the left half's coordinates; with mirror set, the
# same call draws the right half reflected about the column centre.
set mirror 0

proc rect {layer x1 y1 x2 y2} {
    global mirror pitch
    if {$mirror} {
        set left [expr {$pitch - $x2}]
        set x2 [expr {$pitch - $x1}]
        set x1 $left
    }
    box values [expr {round($x1 * 200)}] [expr {round($y1 * 200)}] [expr {round($x2 * 200)}] [expr {round($y2 * 200)}]
    paint $layer
}

# Lanes: one vertical metal2 track a net and half, placed at these x
array set lane_x {
    vdda 0.5  vss 1.0
    ibias_sf 1.5  mir 2.0  col_sel_b 2.5  bus 3.0  src 3.5  col_sel 4.0
    crowbar_b 1.5  crowbar 2.0  bpgnd 2.5  vclamp 3.0  hold 4.0
    col 4.5  shs 5.0  shs_b 5.5  bot 6.0  clamp 6.5
    hold_r 11.0
}

# Net names of each half
proc net_name {role} {
    global mirror
    set side [expr {$mirror ? "r" : "s"}]
    switch -- $role {
        hold - bot - mir - src - bus { return ${role}_$side }
        shs { return [expr {$mirror ? "shr" : "shs"}] }
        shs_b { return [expr {$mirror ? "shr_b" : "shs_b"}] }
        default { return $role }
    }
}

# Record where a lane is tapped
array set lane_points {}
proc tap_lane {role y} {
    global mirror lane_x lane_points pitch
    set x $lane_x($role)
    if {$mirror} { set x [expr {$pitch - $x}] }
    set key "[net_name $role] $x"
    lappend lane_points($key) $y
}

# Drop a strip to its lane
proc pad {role y} {
    global lane_x
    set x $lane_x($role)
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    tap_lane $role $y
}

# Run a local interconnect strip over x1 to x2 and on to the lane
proc strip_to_lane {role x1 x2 yc} {
    global lane_x
    set lx $lane_x($role)
    set a [expr {min($x1, $lx - 0.2)}]
    set b [expr {max($x2, $lx + 0.2)}]
    rect locali $a [expr {$yc - 0.115}] $b [expr {$yc + 0.115}]
    pad $role $yc
}

# Draw a thick-oxide MOS with horizontal fingers of width wf stacked upwards
# from y0, gates joined by a poly bar on the outer side and contacted below
# the device. roles is {gate source drain}; sources take the even strips.
# Returns the top of the diffusion.
proc mos {type xa y0 wf l nf roles {dummy 0} {endcap 0.2}} {
    lassign $roles g s d
    set diff [expr {$type eq "n" ? "mvndiff" : "mvpdiff"}]
    set fet [expr {$type eq "n" ? "mvnfet" : "mvpfet"}]
    set cont [expr {$type eq "n" ? "mvndiffc" : "mvpdiffc"}]
    set xb [expr {$xa + $wf}]
    set sd 0.29
    set step [expr {$sd + $l}]

    # Strip list from the bottom: each entry is its net role, or a dummy gate
    set strips {}
    if {$dummy} { lappend strips $s dummy }
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$k % 2 ? $d : $s}]
        if {$k < $nf} { lappend strips gate }
    }
    if {$dummy} { lappend strips dummy $s }

    set y $y0
    set last_gate ""
    foreach item $strips {
        if {$item eq "gate" || $item eq "dummy"} {
            set y1 [expr {$y + $l}]
            if {$item eq "gate"} {
                rect poly [expr {$xa - 0.85}] $y [expr {$xb + $endcap}] $y1
                set last_gate $y1
            } else {
                # Tie the dummy's gate to the source strips beside it
                rect poly [expr {$xa - 0.13}] $y [expr {$xb + 0.85}] $y1
                set yc [expr {$y + $l / 2.0}]
                rect polycont [expr {$xb + 0.515}] [expr {$yc - 0.085}] [expr {$xb + 0.685}] [expr {$yc + 0.085}]
                rect locali [expr {$xb + 0.435}] [expr {$y - $sd + 0.03}] [expr {$xb + 0.765}] [expr {$y1 + $sd - 0.03}]
            }
            rect $fet $xa $y $xb $y1
            set y $y1
        } else {
            set y1 [expr {$y + $sd}]
            rect $diff $xa $y $xb $y1
            rect $cont [expr {$xa + 0.12}] [expr {$y + 0.06}] [expr {$xb - 0.12}] [expr {$y + 0.23}]
            set yc [expr {$y + 0.145}]
            strip_to_lane $item [expr {$xa + 0.04}] [expr {$xb - 0.04}] $yc
            set y $y1
        }
    }
    if {$dummy} {
        # Join the outer source strips to the dummy gate contacts
        rect locali [expr {$xb - 0.1}] [expr {$y0 + 0.03}] [expr {$xb + 0.765}] [expr {$y0 + 0.26}]
        rect locali [expr {$xb - 0.1}] [expr {$y - $sd + 0.03}] [expr {$xb + 0.765}] [expr {$y - 0.03}]
        rect locali [expr {$xb - 0.1}] [expr {$y0 + $step + 0.03}] [expr {$xb + 0.765}] [expr {$y0 + $step + 0.26}]
        rect locali [expr {$xb - 0.1}] [expr {$y - $sd - $step + 0.03}] [expr {$xb + 0.765}] [expr {$y - $step - 0.03}]
    }

    # Gate bar and its contact below the device
    rect poly [expr {$xa - 0.85}] [expr {$y0 - 0.65}] [expr {$xa - 0.35}] $last_gate
    rect polycont [expr {$xa - 0.685}] [expr {$y0 - 0.535}] [expr {$xa - 0.515}] [expr {$y0 - 0.365}]
    strip_to_lane $g [expr {$xa - 0.765}] [expr {$xa - 0.435}] [expr {$y0 - 0.45}]
    return $y
}

# Mirrored pair: the source half on the left, the reset half on the right
proc pair {type xa y0 wf l nf roles {dummy 0} {endcap 0.2}} {
    global mirror
    set mirror 0
    set top [mos $type $xa $y0 $wf $l $nf $roles $dummy $endcap]
    set mirror 1
    mos $type $xa $y0 $wf $l $nf $roles $dummy $endcap
    set mirror 0
    return $top
}

# Substrate or well tap row across both halves, joined to a lane on each side
proc tap_row {type y role {x1 1.5} {x2 13.5}} {
    global mirror
    set diff [expr {$type eq "n" ? "mvnsubdiff" : "mvpsubdiff"}]
    set cont [expr {$type eq "n" ? "mvnsubdiffcont" : "mvpsubdiffcont"}]
    set mirror 0
    rect $diff $x1 $y $x2 [expr {$y + 0.41}]
    rect $cont [expr {$x1 + 0.12}] [expr {$y + 0.12}] [expr {$x2 - 0.12}] [expr {$y + 0.29}]
    foreach side {0 1} {
        set mirror $side
        strip_to_lane $role 7.0 7.0 [expr {$y + 0.205}]
    }
    set mirror 0
    rect locali [expr {$x1 + 0.04}] [expr {$y + 0.09}] [expr {$x2 - 0.04}] [expr {$y + 0.32}]
    return [expr {$y + 0.41}]
}

set gap 1.0

# Mirror bias, enables and bus selects in the vdda well
set well_bottom 0.5
set y [expr {$well_bottom + 0.5}]
set y [tap_row n $y vdda 2.0 13.0]
set y_cs [expr {$y + $gap}]

# Build each mirror output from fingers as wide as the reference diode's, so
# the finger count alone sets the ratio. Four blocks of 11 share their strips
# in pairs, with a well tap between the pairs.
pair p 2.0 $y_cs 2.0 1.0 11 {ibias_sf vdda mir} 0 0.13
set y [expr {[pair p 5.2 $y_cs 2.0 1.0 11 {ibias_sf vdda mir} 0 0.13] + 0.6}]
set y [expr {[tap_row n $y vdda 2.0 13.0] + $gap}]
pair p 2.0 $y 2.0 1.0 11 {ibias_sf vdda mir} 0 0.13
set y [expr {[pair p 5.2 $y 2.0 1.0 11 {ibias_sf vdda mir} 0 0.13] + 0.6}]

# Keep every p diffusion within reach of a well tap
set y [expr {[tap_row n $y vdda 2.0 13.0] + $gap}]
set y [expr {[pair p 2.0 $y 1.0 1.0 1 {ibias_sf vdda src}] + $gap}]
set y [expr {[mos p 2.0 $y 2.0 1.0 1 {ibias_sf vdda ibias_sf}] + $gap}]
set y_en $y
set y [expr {[pair p 2.0 $y 4.0 0.5 4 {col_sel_b mir src}] + $gap}]
set y_sel $y
set y [expr {[pair p 2.0 $y 4.0 0.5 10 {col_sel_b src bus}] + 0.6}]
set y [tap_row n $y vdda 2.0 13.0]
set well_top [expr {$y + 0.5}]
rect nwell 1.0 $well_bottom 14.0 $well_top

# Bus selects of n type
set y [expr {$well_top + 0.6}]
set y [tap_row p $y vss]
set y_nsel [expr {$y + $gap}]
set y [expr {[pair n 2.0 $y_nsel 4.0 0.5 2 {col_sel src bus}] + 0.6}]
set y [tap_row p $y vss]

# Followers, each in its own well with a dummy gate at both ends
set sf_bottom [expr {$y + 1.0}]
set y [expr {$sf_bottom + 0.5 + 0.65}]
set y [expr {[pair p 2.0 $y 4.0 0.5 12 {hold src vss} 1] + 0.6}]
set mirror 0
foreach side {0 1} {
    set mirror $side
    rect mvnsubdiff 2.0 $y 6.0 [expr {$y + 0.41}]
    rect mvnsubdiffcont 2.12 [expr {$y + 0.12}] 5.88 [expr {$y + 0.29}]
    strip_to_lane src 2.04 5.96 [expr {$y + 0.205}]
    rect nwell 1.0 $sf_bottom 6.5 [expr {$y + 0.41 + 0.5}]
}
set mirror 0
set y [expr {$y + 0.41 + 0.5}]

# Sample-and-hold switches, crowbar and bottom-plate switches
set y [expr {$y + 0.6}]
set y_n2 $y
set y [tap_row p $y vss]
set y [expr {[pair n 2.0 [expr {$y + $gap}] 4.0 0.5 1 {crowbar_b hold hold}] + $gap}]
set y_cb $y
set y [expr {[mos n 3.5 $y 8.0 0.5 1 {crowbar hold hold_r}] + $gap}]
set y [expr {[pair n 2.0 $y 2.0 0.5 1 {shs hold col}] + $gap}]
set y [expr {[pair n 2.0 $y 1.0 0.5 1 {shs vss shs_b}] + $gap}]
set y [expr {[pair n 2.0 $y 4.0 0.5 1 {bpgnd vss bot}] + $gap}]
set y [expr {[pair n 2.0 $y 4.0 0.5 1 {clamp vclamp bot}] + 0.6}]
set y [tap_row p $y vss]

# Sampling switches of p type and the sample inverters
set well_bottom [expr {$y + 0.6}]
set y [expr {$well_bottom + 0.5 + 0.65 + 0.33}]
set y [expr {[pair p 2.0 $y 2.0 0.5 1 {shs_b col hold}] + $gap}]
set y [expr {[pair p 2.0 $y 2.0 0.5 1 {shs vdda shs_b}] + 0.6}]
set y [tap_row n $y vdda 2.0 13.0]
set well_top [expr {$y + 0.5}]
rect nwell 1.0 $well_bottom 14.0 $well_top

# Hold lines up to the top-plate trunks on metal4
set y_stack [expr {$well_top + 1.0}]
foreach side {0 1} {
    set mirror $side
    set x $lane_x(hold)
    rect via2 [expr {$x - 0.14}] [expr {$y_stack - 0.14}] [expr {$x + 0.14}] [expr {$y_stack + 0.14}]
    rect metal3 [expr {$x - 0.3}] [expr {$y_stack - 0.2}] [expr {$x + 0.3}] [expr {$y_stack + 0.9}]
    rect via3 [expr {$x - 0.16}] [expr {$y_stack + 0.44}] [expr {$x + 0.16}] [expr {$y_stack + 0.76}]
    tap_lane hold $y_stack
}
set mirror 0

# Hold capacitors, four 1 pF units stacked R S S R
# Each row gives the half (1 for reset) of the unit's top plate and of its bottom plate.
set cap_w 13.5
set cap_l 36.5
set cap_gap 2.4
set yc [expr {$y_stack + 0.9 + 1.34 + 0.4}]
set trunk_bottom [expr {$y_stack + 0.3}]
foreach {top_side bottom_side} {
    1 1
    0 0
    0 0
    1 1
} {
    set mirror 0
    set x0 [expr {($pitch - $cap_w) / 2.0}]
    set x1 [expr {$x0 + $cap_w}]
    set y1 [expr {$yc + $cap_l}]
    rect metal3 [expr {$x0 - 0.14}] [expr {$yc - 0.7}] [expr {$x1 + 0.14}] [expr {$y1 + 0.14}]
    rect mimcap $x0 $yc $x1 $y1

    # Contact the top plate under its own trunk only
    set mirror $top_side
    set x $lane_x(hold)
    rect mimcapcontact [expr {$x - 0.4}] [expr {$yc + 0.5}] [expr {$x + 0.4}] [expr {$y1 - 0.5}]

    # Take the bottom plate down to its lane
    set mirror $bottom_side
    set x $lane_x(bot)
    set yv [expr {$yc - 0.45}]
    rect via2 [expr {$x - 0.14}] [expr {$yv - 0.14}] [expr {$x + 0.14}] [expr {$yv + 0.14}]
    tap_lane bot $yv
    set top_y $y1
    set yc [expr {$y1 + $cap_gap}]
}

# Run both bottom-plate lanes to the top unit so they load their plates alike
foreach side {0 1} {
    set mirror $side
    tap_lane bot $yv
}

# Run both trunks over the whole stack, so each hold line couples alike to the other pair's plates
foreach side {0 1} {
    set mirror $side
    set x $lane_x(hold)
    rect metal4 [expr {$x - 0.5}] $trunk_bottom [expr {$x + 0.5}] [expr {$top_y - 0.2}]
}
set mirror 0
set cell_top [expr {$yc - $cap_gap + 0.14 + 0.5}]

# Metal3 strips that join the halves; each carries its port label
set strips {}
proc strip {name roles y {full 1}} {
    global mirror lane_x pitch strips
    set xs {}
    foreach {role side} $roles {
        set mirror $side
        set x $lane_x($role)
        rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
        tap_lane $role $y
        lappend xs [expr {$side ? $pitch - $x : $x}]
    }
    set mirror 0
    if {$full} {
        set x1 0.0
        set x2 $pitch
    } else {
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    }
    rect metal3 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    lappend strips [list $name $x1 $y $x2]
}

set y [expr {$y_cs + 2.0}]
foreach {name roles full} {
    vdda {vdda 0 vdda 1} 1
    ibias_sf {ibias_sf 0 ibias_sf 1} 1
    col_sel_b {col_sel_b 0 col_sel_b 1} 0
} {
    strip $name $roles $y $full
    set y [expr {$y + 1.0}]
}
set y [expr {$y_sel + 2.0}]
strip bus_s {bus 0} $y
strip bus_r {bus 1} [expr {$y + 1.0}]
strip col_sel {col_sel 0 col_sel 1} [expr {$y_nsel + 0.5}] 0
strip vss {vss 0 vss 1} [expr {$y_nsel + 1.5}]

set y [expr {$y_n2 + 1.5}]
foreach {name roles full} {
    crowbar_b {crowbar_b 0 crowbar_b 1} 0
    bpgnd {bpgnd 0 bpgnd 1} 1
    vclamp {vclamp 0 vclamp 1} 1
    clamp {clamp 0 clamp 1} 1
    col {col 0 col 1} 0
    shs {shs 0} 1
    shr {shs 1} 1
} {
    strip $name $roles $y $full
    set y [expr {$y + 1.0}]
}

# Draw each lane over the span of its taps, and refuse two lanes on one track
array set track {}
foreach key [array names lane_points] {
    lassign $key net x
    set ys $lane_points($key)
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.25}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
    rect metal2 [expr {$x - 0.16}] $y1 [expr {$x + 0.16}] $y2
    lappend track($x) [list $y1 $y2 $net]
    set span($net) [list $x $y1 $y2]
}
foreach x [array names track] {
    set spans [lsort -real -index 0 $track($x)]
    for {set i 1} {$i < [llength $spans]} {incr i} {
        lassign [lindex $spans [expr {$i - 1}]] a1 a2 an
        lassign [lindex $spans $i] b1 b2 bn
        if {$b1 < $a2 + 0.3} {
            puts stderr "lane clash at x = $x between $an and $bn"
            exit 1
        }
    }
}

# Label the ports
set index 0
foreach item $strips {
    lassign $item name x1 y x2
    box [format %.3fum $x1] [format %.3fum [expr {$y - 0.2}]] [format %.3fum $x2] [format %.3fum [expr {$y + 0.2}]]
    label $name c metal3
    port make [incr index]
}
lassign $span(crowbar) x y1 y2
box [format %.3fum [expr {$x - 0.16}]] [format %.3fum $y1] [format %.3fum [expr {$x + 0.16}]] [format %.3fum $y2]
label crowbar c metal2
port make [incr index]

# Save, check and write GDS
select top cell
puts "midcol_colproc: [format %.2f $pitch] um by [format %.2f $cell_top] um"
set root [pwd]
cd $out_dir
save midcol_colproc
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
gds write midcol_colproc
cd $root
if {$errors > 0} { exit 1 }
quit -noprompt
