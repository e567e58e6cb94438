midcol model block run, pixel and column transfer

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
$COLPROC_INCLUDE
.include $ROOT/spice/midcol_column.spice

.param reset_drop=0.02 swing=1.1

* Hold the selected pixel node from a source, reset released
vdda vdda 0 {vdd}
vpd pd 0 dc {vdd - reset_drop}
vhigh high 0 {vdd}
vlow low 0 0
rrst high rst_b 50
rsel low sel_b 50
rrst_off high rst_off_b 50
rshut high shut_b 50

* Start the unselected rows from their reset level
rpd_off high xcol.pd_off 1g
rpd_wait high xcol.pd_wait 1g

* Load on, C_S sampling with its bottom plate on the clamp level
ild vdda ibias_ld 1u
rld high ld_en 50
rshs high shs 50
rshr low shr 50
rclamp_on high clamp 50
rbpgnd low bpgnd 50
vclamp_src clamp_level 0 1.1
rclamp clamp_level vclamp 200

* Column processor deselected, its buses on the bench
rcol_sel low col_sel 50
rcol_sel_b high col_sel_b 50
rcrowbar low crowbar 50
rcrowbar_b high crowbar_b 50
isf ibias_sf 0 2.5u
rbus_s bus_s 0 1g
rbus_r bus_r 0 1g

xcol pd rst_b sel_b rst_off_b shut_b ld_en ibias_ld shs shr clamp bpgnd vclamp col_sel col_sel_b crowbar crowbar_b
+ ibias_sf bus_s bus_r vdda 0 midcol_column

* Second pixel, unselected and integrating, for the node capacitance. Its
* column sits at the dark column level and its node at mid-swing.
vcol_int col_int_src 0 dc 2
rcol_int col_int_src col_int 50
vforce force 0 dc {vdd - reset_drop - swing/2} ac 1
rforce force pd_int 1k
xpixel_int pd_int high high col_int vdda 0 midcol_pixel

.control
set num_threads=1

* Sweep the selected node down from the reset level
op
let col_dark = v(xcol.xproc.hold_s)
alter vcol_int dc = $&col_dark
let top = v(pd)
let bottom = top - 1.1
dc vpd $&bottom $&top 0.01
echo "column_sweep pixel_v sample_v" > column_sweep.txt
let k = 0
let points = length(v(pd))
repeat $&points
  let pixel_v = v(pd)[k]
  let sample_v = v(xcol.xproc.hold_s)[k]
  echo "column_sweep $&pixel_v $&sample_v" >> column_sweep.txt
  let k = k + 1
end

* Take the integrating node's capacitance from its AC current
op
ac lin 1 1meg 1meg
let node_ff = 1e15*imag(-i(vforce))/(2*pi*1e6)
let col_dark_v = op1.col_dark
echo "model_value col_dark_v $&col_dark_v"
echo "model_value node_ff $&node_ff"
.endc
.end
