column clip knee, the column level above vclamp at which the clip carries the whole load current

* supplies, the clamp line through 1 kOhm, and the bench reference of one column
vdda vdda 0 {vdd}
vclamp_src clamp_src 0 1.1
rclamp clamp_src vclamp 1k
ibias vdda ibias 1u
ven en_src 0 {vdd}
ren en_src ld_en 50

* keep the reset-sample clamp off the column, with its gate set by its own auto-zero
vshr shr_src 0 0
rshr shr_src shr 50
vrst rst_src 0 0
rrst rst_src rst_b 50

* drive the column through the line's 3 kOhm, and return the load's current apart
vcol col_src 0 1.5
rline col_src col 3k
vload_vss load_vss 0 0

.include $ROOT/build/netlist/midcol_colload.spice
xload col ld_en ibias vdda load_vss midcol_colload
xclip col vclamp shr rst_b ibias vdda 0 midcol_clip

.control
set num_threads=1
save col vclamp vcol#branch vload_vss#branch
dc vcol 1.0 1.6 2m

* take the share of the load's sink current that the clip supplies, with the
* reference current, which leaves through the load's ground too, taken out
let load = i(vload_vss) - @ibias[dc]
let fed = -i(vcol)
let share = (load - fed)/load
meas dc col_knee find v(col) when share=1 cross=1
meas dc clamp_knee find v(vclamp) when share=1 cross=1
meas dc load_knee find load when share=1 cross=1
let knee_v = col_knee - clamp_knee
let load_ua = 1e6*load_knee
echo "load_ua = $&load_ua"
echo "knee_v = $&knee_v"
.endc
.end
