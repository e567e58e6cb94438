midcol model block run, column processor transfer and amplifier gain

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
$COLPROC_INCLUDE
.include $ROOT/spice/midcol_column.spice
.include $ROOT/spice/midcol_channel.spice
.param col_dark=$COL_DARK
.param hold_dark={col_dark - 1.1}

vdda vdda 0 {vdd}

* Hold both nodes at the dark level after the clamp shift. C_R and C_S alone
* hold them in the slot, so 1 GOhm bench paths set their operating point.
vcol col_src 0 dc {col_dark}
rcol col_src col 1k
vhold_r hold_r_src 0 {hold_dark}
vhold_s hold_s_src 0 {hold_dark}
rhold_r hold_r_src xproc.hold_r 1g
rhold_s hold_s_src xproc.hold_s 1g
ihold_r 0 xproc.hold_r dc 0 ac 0
ihold_s 0 xproc.hold_s dc 0 ac 0
vclamp_src clamp_level 0 1.1
rclamp clamp_level vclamp 200

* Slot controls, column selected and crowbar open
voff off_src 0 0
von on_src 0 {vdd}
rshs off_src shs 50
rshr off_src shr 50
rclamp_on off_src clamp 50
rbpgnd on_src bpgnd 50
rcol_sel on_src col_sel 50
rcol_sel_b off_src col_sel_b 50
rcrowbar off_src crowbar 50
rcrowbar_b on_src crowbar_b 50

* Follower bias line, 2.5 uA for each of sixteen columns
isf ibias_sf 0 40u

* Column processor, bus and amplifier with its 2 pF loads
xproc col shs shr clamp bpgnd vclamp col_sel col_sel_b crowbar crowbar_b ibias_sf bus_s bus_r vdda 0 midcol_colproc
xidle bus_s bus_r ibias_sf vdda 0 midcol_idle_columns count=15
xbus_s bus_s amp_s 0 midcol_busline
xbus_r bus_r amp_r 0 midcol_busline
xamp amp_s amp_r amp_rst amp_rst_b cmfb_p1 cmfb_p2 ibias out_p out_n vdda 0 midcol_chargeamp
cload_p out_p 0 2p
cload_n out_n 0 2p
iamp vdda ibias 20u

* Amplifier in reset, the CMFB clocked every 40 ns
* The clock stops after 65 cycles, near 2.6 us, so that the reset state recorded at
* 2.99 us carries no clock feedthrough, as at the sequencer's release
* (doc/notes/chargeamp_transfer_op_extracted.md).
vrst rst_drive 0 dc {vdd}
vrst_b rst_b_drive 0 dc 0
vp1 p1_drive 0 pulse(0 {vdd} 10n 1.5n 1.5n 8.5n 40n 65)
vp2 p2_drive 0 pulse(0 {vdd} 30n 1.5n 1.5n 8.5n 40n 65)
rrst rst_drive amp_rst 200
rrst_b rst_b_drive amp_rst_b 200
rp1 p1_drive cmfb_p1 200
rp2 p2_drive cmfb_p2 200

* Hold paths for the amplifier's floating nodes
vin_r in_r_hold 0 dc {0.46 * vdd}
vin_s in_s_hold 0 dc {0.46 * vdd}
rhold_ir in_r_hold xamp.in_r 1g
rhold_is in_s_hold xamp.in_s 1g
vcc_p out_p cc_p dc 0
vcc_n out_n cc_n dc 0
rhold_cp cc_p xamp.cmfb 2g
rhold_cn cc_n xamp.cmfb 2g

.control
set num_threads=1
save out_p out_n xamp.in_r xamp.in_s xamp.cmfb xamp.vref vdda

* Settle the reset phase
tran 0.5n 3u
let ocm = (v(out_p) + v(out_n)) / 2
let vcc = ocm - v(xamp.cmfb)
meas tran reset_ocm find ocm at=2.99u
meas tran reset_vcc find vcc at=2.99u
meas tran reset_in_r find v(xamp.in_r) at=2.99u
meas tran reset_in_s find v(xamp.in_s) at=2.99u
meas tran supply find v(vdda) at=2.99u
echo "model_value reset_ocm $&reset_ocm"
set supply = $&supply

* Hold the floating nodes at their reset-phase voltages and go to transfer
delete all
save all
alter @vp1[pulse] = [ 0 0 0 1n 1n 1n 1 ]
alter @vp2[pulse] = [ $supply $supply 0 1n 1n 1n 1 ]
* Alter takes the measured vectors at full precision: a value substituted as
* text keeps six digits, which the open loop turns into millivolts.
alter vcc_p dc = reset_vcc
alter vcc_n dc = reset_vcc
alter vin_r dc = reset_in_r
alter vin_s dc = reset_in_s
alter vrst dc = 0
alter vrst_b dc = $supply
op
let transfer_ocm = (v(out_p) + v(out_n)) / 2
let transfer_diff = v(out_p) - v(out_n)
echo "model_value transfer_ocm $&transfer_ocm"
echo "model_value transfer_vref $&v(xamp.vref)"
echo "model_value transfer_diff $&transfer_diff"
echo "model_value hold_r $&v(xproc.hold_r)"
echo "model_value hold_s $&v(xproc.hold_s)"
echo "model_value hold_set $&v(hold_s_src)"
set hold_top = $&v(hold_s_src)

* Drive the hold nodes apart for the amplifier's gain from its bus inputs
alter ihold_r ac = 1
alter ihold_s ac = -1
ac lin 1 100k 100k
let a_bus = mag(v(out_p, out_n) / v(amp_r, amp_s))
let a_hold = mag(v(out_p, out_n) / v(xproc.hold_r, xproc.hold_s))
let a_sf_ac = mag(v(bus_r, bus_s) / v(xproc.hold_r, xproc.hold_s))
echo "model_value a_bus $&a_bus"
echo "model_value a_hold $&a_hold"
echo "model_value a_sf_ac $&a_sf_ac"
alter ihold_r ac = 0
alter ihold_s ac = 0

* Lower the signal hold node for the followers' large-signal transfer
let bottom = $hold_top - 1.0
dc vhold_s $&bottom $hold_top 0.01
echo "readout_sweep hold_v bus_v" > readout_sweep.txt
let hold_diff = v(xproc.hold_r) - v(xproc.hold_s)
let bus_diff = v(bus_r) - v(bus_s)
let k = 0
let points = length(hold_diff)
repeat $&points
  let hold_v = hold_diff[k]
  let bus_v = bus_diff[k]
  echo "readout_sweep $&hold_v $&bus_v" >> readout_sweep.txt
  let k = k + 1
end
.endc
.end
