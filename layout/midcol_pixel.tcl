# midcol pixel layout

set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out_dir
set cell midcol_pixel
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
proc place {name device x y args} {
    global cell
    load $cell
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
    set generated [cellname list self]
    load $cell
    select cell $name
    delete
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $generated child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
}

# Contact from local interconnect to metal1
proc mcon {x y} {
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Via from metal1 to metal2
proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Thick-oxide well tap, contacted to local interconnect
proc ntap {x1 y1 x2 y2} {
    rect mvnsubdiff $x1 $y1 $x2 $y2
    set yc [expr {($y1 + $y2) / 2.0}]
    rect mvnsubdiffcont [expr {$x1 + 0.12}] [expr {$yc - 0.085}] [expr {$x2 - 0.12}] [expr {$yc + 0.085}]
    rect locali [expr {$x1 + 0.04}] [expr {$yc - 0.085}] [expr {$x2 - 0.04}] [expr {$yc + 0.085}]
}

# Place the photodiode at the lower left. Ask for one small contact in its
# middle, which keeps local interconnect off the junction at the cost of a
# wider ring, and leave the ring open on the top and right for the node.
puts "placing devices"
set diode_x 4.35
set diode_y 4.35
place DPD diode_pw2nd_05v5 $diode_x $diode_y w 4.1 l 4.1 dev_surround 1.55 \
    vias 0 full_metal 0 etc 0 erc 0

# Place the native follower to its right, gates level with the photodiode
# contact. The column takes the middle strip and the drain the outer strips.
set sf_x 11.23
set sf_y 6.27
place MSF nfet_05v0_nvt $sf_x $sf_y w 3.6 l 0.9 nf 2 guard 1 full_metal 0 \
    viasrc 0 viadrn 0 viagate 0 topc 0 botc 1 gtc 0 glc 0

# Place reset and select in the well band above
set rst_x 4.29
set rst_y 10.19
set sel_x [expr {$sf_x + 1.585}]
set sel_y 10.98
place MRST pfet_g5v0d10v5 $rst_x $rst_y w 0.42 l 0.5 nf 1 guard 0 viasrc 0 viadrn 0 viagate 0 botc 0
place MSEL pfet_g5v0d10v5 $sel_x $sel_y w 2 l 0.5 nf 1 guard 0 viasrc 0 viadrn 0 viagate 0 botc 0
rect nwell 0 9.3 $pitch 12.6

# Run pd on local interconnect only
puts "wiring"
set gate_y [expr {$sf_y - 1.92}]
rect locali [expr {$diode_x + 0.5}] [expr {$gate_y - 0.085}] [expr {$sf_x + 1.045}] [expr {$gate_y + 0.085}]
rect locali [expr {$rst_x + 0.31}] [expr {$diode_y + 0.4}] [expr {$rst_x + 0.48}] [expr {$rst_y - 0.3}]

# Join the drain strips and take them to the select device
set strip_top [expr {$sf_y + 1.975}]
set bridge_y [expr {$strip_top + 0.17}]
foreach side {-1 1} {
    set x [expr {$sf_x + $side * 1.19}]
    rect locali [expr {$x - 0.085}] [expr {$strip_top - 0.05}] [expr {$x + 0.085}] [expr {$bridge_y + 0.17}]
}
rect locali [expr {$sf_x - 1.275}] $bridge_y [expr {$sf_x + 1.275}] [expr {$bridge_y + 0.17}]
rect locali [expr {$sf_x + 1.105}] $bridge_y [expr {$sf_x + 1.275}] [expr {$sel_y - 1.1}]

# Tap the well beside each source
set tap_y [expr {$rst_y - 0.18}]
foreach {x source_x} [list 2.85 [expr {$rst_x - 0.31}] [expr {$sel_x + 0.81}] [expr {$sel_x + 0.31}]] {
    ntap $x [expr {$tap_y - 0.21}] [expr {$x + 0.6}] [expr {$tap_y + 0.21}]
    set x1 [expr {min($x + 0.04, $source_x)}]
    set x2 [expr {max($x + 0.56, $source_x)}]
    rect locali $x1 [expr {$tap_y - 0.085}] $x2 [expr {$tap_y + 0.085}]
}

# Run the row lines on metal1 across the tile
set vdda_y $tap_y
set rst_line_y [expr {$rst_y + 0.35}]
set sel_line_y [expr {$sel_y + 1.14}]
set vss_y 0.385
foreach y [list $vdda_y $rst_line_y $sel_line_y $vss_y] {
    rect metal1 0 [expr {$y - 0.15}] $pitch [expr {$y + 0.15}]
}
mcon 3.15 $vdda_y
mcon [expr {$sel_x + 1.11}] $vdda_y
mcon $rst_x $rst_line_y
mcon $sel_x $sel_line_y
mcon $diode_x $vss_y

# Run the column and the supplies on metal2 down the tile
set col_x $sf_x
set vss_x [expr {$sf_x + 1.86}]
set vdda_x 14.4
foreach x [list $col_x $vss_x $vdda_x] {
    rect metal2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $pitch
}
mcon $col_x $sf_y
via1 $col_x $sf_y
mcon $vss_x $sf_y
via1 $vss_x $sf_y
via1 $vss_x $vss_y
via1 $vdda_x $vdda_y

# Label the ports
proc port_label {name layer x1 y1 x2 y2 index} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}
port_label pd locali 7.0 [expr {$gate_y - 0.085}] 7.5 [expr {$gate_y + 0.085}] 1
port_label rst_b metal1 0 [expr {$rst_line_y - 0.15}] $pitch [expr {$rst_line_y + 0.15}] 2
port_label sel_b metal1 0 [expr {$sel_line_y - 0.15}] $pitch [expr {$sel_line_y + 0.15}] 3
port_label col metal2 [expr {$col_x - 0.15}] 0 [expr {$col_x + 0.15}] $pitch 4
port_label vdda metal1 0 [expr {$vdda_y - 0.15}] $pitch [expr {$vdda_y + 0.15}] 5
port_label vss metal1 0 [expr {$vss_y - 0.15}] $pitch [expr {$vss_y + 0.15}] 6

# Save, check and write GDS
select top cell
puts "$cell: [format %.2f $pitch] um by [format %.2f $pitch] um"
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
