pixel follower gain from the pixel node into the column line and its load

* supplies
vdda vdda 0 {vdd}

* hold the row with its select on and its reset off
vsel sel_src 0 0
rsel sel_src sel_b 50
rrst vdda rst_b 50

* force the pixel node through 1 kOhm
vforce force 0 {vdd}
rforce force pd 1k

xpixel pd rst_b sel_b col_top vdda 0 midcol_pixel

* column line, 3 kOhm and 1.5 pF with the unselected pixels, in eight sections
rline1 col_top line1 187.5
rline2 line1 line2 375
rline3 line2 line3 375
rline4 line3 line4 375
rline5 line4 line5 375
rline6 line5 line6 375
rline7 line6 line7 375
rline8 line7 col 187.5
cline1 line1 0 187.5f
cline2 line2 0 187.5f
cline3 line3 0 187.5f
cline4 line4 0 187.5f
cline5 line5 0 187.5f
cline6 line6 0 187.5f
cline7 line7 0 187.5f
cline8 col 0 187.5f

* column load, enabled, on 1 uA of bench reference
.include $ROOT/build/netlist/midcol_colload.spice
ibias vdda ibias 1u
ven en_src 0 {vdd}
ren en_src ld_en 50
xload col ld_en ibias vdda 0 midcol_colload

.control
set num_threads=1
save pd col vdda
op
let top = v(vdda)
let bottom = top - 1.0
set top = "$&top"
set bottom = "$&bottom"
dc vforce $bottom $top 10m

* fit the best straight line of the column against the pixel node over the swing
let swing = v(pd)
let column = v(col)
let mean_x = mean(swing)
let mean_y = mean(column)
let a_px = mean((swing - mean_x)*(column - mean_y)) / mean((swing - mean_x)*(swing - mean_x))
let col_dark_v = column[length(column) - 1]
let col_full_v = column[0]
echo "col_dark_v = $&col_dark_v"
echo "col_full_v = $&col_full_v"
echo "a_px = $&a_px"
.endc
.end
