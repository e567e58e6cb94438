* midcol_chargeamp loop gain in transfer

* supply and bias
vdda vdda 0 {vdd}
bibias vdda ibias i = {20u * max(0, min(1, (v(vdda) - v(ibias)) / 0.3))}

* selected column in its transfer, with fifteen more columns on the bus
* The column's hold nodes are held through 1 GOhm near a dark level, since
* the crowbar is closed and nothing else defines them in .op.
.include $ROOT/spice/midcol_colproc.spice
.include $ROOT/spice/midcol_channel.spice
bisf ibias_sf 0 i = {40u * max(0, min(1, v(ibias_sf) / 0.3))}
vcol col_src 0 dc {vdd - 0.65}
rcol col_src col 3k
ccol col 0 1.5p
vclamp_src clamp_level 0 dc 1.1
rclamp clamp_level vclamp 200
voff off_drive 0 dc 0
von on_drive 0 dc {vdd}
rshs off_drive shs 200
rshr off_drive shr 200
rclampon off_drive clamp 200
rbpgnd on_drive bpgnd 200
rsel on_drive col_sel 200
rsel_b off_drive col_sel_b 200
rcb on_drive crowbar 200
rcb_b off_drive crowbar_b 200
vhold hold_level 0 dc {vdd - 1.75}
rhold_hs hold_level xproc.hold_s 1g
rhold_hr hold_level xproc.hold_r 1g
xproc col shs shr clamp bpgnd vclamp col_sel col_sel_b crowbar crowbar_b ibias_sf bus_s bus_r vdda 0 midcol_colproc
xidle bus_s bus_r ibias_sf vdda 0 midcol_idle_columns count=15
xbus_s bus_s amp_s 0 midcol_busline
xbus_r bus_r amp_r 0 midcol_busline

* switch drivers, reset phase with the CMFB clocked every 40 ns
* The clock stops after 65 cycles, near 2.6 us, so that the reset state recorded at
* 2.99 us carries no clock feedthrough, as at the sequencer's release.
vrst rst_drive 0 dc {vdd}
vrst_b rst_b_drive 0 dc 0
vp1 p1_drive 0 pulse(0 {vdd} 10n 1.5n 1.5n 8.5n 40n 65)
vp2 p2_drive 0 pulse(0 {vdd} 30n 1.5n 1.5n 8.5n 40n 65)
rrst rst_drive amp_rst 200
rrst_b rst_b_drive amp_rst_b 200
rp1 p1_drive cmfb_p1 200
rp2 p2_drive cmfb_p2 200

* amplifier and its 2 pF loads
xdut amp_s amp_r amp_rst amp_rst_b cmfb_p1 cmfb_p2 ibias out_p out_n vdda 0 midcol_chargeamp
cload_p out_p 0 2p
cload_n out_n 0 2p

* hold paths for the transfer operating point
* The inputs keep their reset-phase voltages, and the CMFB node keeps the voltage that the reset phase left on Cc.
vin_r in_r_hold 0 dc {0.46 * vdd}
vin_s in_s_hold 0 dc {0.46 * vdd}
rhold_r in_r_hold xdut.in_r 1g
rhold_s in_s_hold xdut.in_s 1g
vcc_p out_p cc_p dc 0
vcc_n out_n cc_n dc 0
rhold_cp cc_p xdut.cmfb 2g
rhold_cn cc_n xdut.cmfb 2g

* probes at the loop breaks, the only paths once the jumpers are open
vprobe_r xdut.gate_r xdut.in_r dc 0 ac 0
vprobe_s xdut.gate_s xdut.in_s dc 0 ac 0
iprobe_r 0 xdut.gate_r dc 0 ac 0
iprobe_s 0 xdut.gate_s dc 0 ac 0
vprobe_cm xdut.cmfb_gate xdut.cmfb dc 0 ac 0
iprobe_cm 0 xdut.cmfb_gate dc 0 ac 0

.control
set num_threads=1

* open the three jumpers, the deck's only res_generic_po, by their subcircuit's
* series parameter, which reaches them by model on the schematic and the extraction alike
alterparam sky130_fd_pr__res_generic_po r = 1e12
reset
show r : resistance
save vdda out_p out_n xdut.in_r xdut.in_s xdut.gate_r xdut.gate_s xdut.cmfb xdut.cmfb_gate xdut.vref vprobe_r#branch vprobe_s#branch vprobe_cm#branch

* settle the reset phase
tran 0.5n 3u
let ocm = (v(out_p) + v(out_n)) / 2
let vcc = ocm - v(xdut.cmfb)
meas tran reset_ocm find ocm at=2.99u
meas tran reset_vcc find vcc at=2.99u
meas tran reset_vref find v(xdut.vref) at=2.99u
meas tran reset_in_r find v(xdut.in_r) at=2.99u
meas tran reset_in_s find v(xdut.in_s) at=2.99u
meas tran supply find v(vdda) at=2.99u
set supply = $&supply

* switch to transfer and hold the floating nodes
alter vrst dc = 0
alter vrst_b dc = $supply
alter @vp1[pulse] = [ 0 0 0 1n 1n 1n 1 ]
alter @vp2[pulse] = [ $supply $supply 0 1n 1n 1n 1 ]
* Alter takes the measured vectors at full precision. A value substituted as text
* keeps six digits, and the amplifier's open-loop gain turns that rounding into
* tens of millivolts at the output once the two sides differ at all.
alter vcc_p dc = reset_vcc
alter vcc_n dc = reset_vcc
alter vin_r dc = reset_in_r
alter vin_s dc = reset_in_s
op
let transfer_ocm = (v(out_p) + v(out_n)) / 2
let transfer_diff = v(out_p) - v(out_n)
let ocm_error = transfer_ocm - v(xdut.vref)
echo "transfer operating point: output common mode $&transfer_ocm V, reference $&v(xdut.vref) V, difference $&transfer_diff V"
let op_ok = abs(ocm_error) lt 0.03 and abs(transfer_diff) lt 0.01 and abs(transfer_ocm - tran1.reset_ocm) lt 0.015
let ocm_error_mv = 1e3 * ocm_error
set op_ok = $&op_ok
set ocm_error_mv = $&ocm_error_mv

* inject differential voltage, then differential current
alter vprobe_r ac = 0.5
alter vprobe_s ac = -0.5
ac dec 20 10k 2g
let dm_va = v(xdut.gate_r) - v(xdut.gate_s)
let dm_vb = v(xdut.in_r) - v(xdut.in_s)
alter vprobe_r ac = 0
alter vprobe_s ac = 0
alter iprobe_r ac = 0.5
alter iprobe_s ac = -0.5
ac dec 20 10k 2g
let dm_ib = vprobe_r#branch - vprobe_s#branch
let dm_tv = -ac1.dm_vb / ac1.dm_va
let dm_ti = dm_ib / (1 - dm_ib)
let dm_t = (dm_tv * dm_ti - 1) / (dm_tv + dm_ti + 2)
let dm_db = db(dm_t)
let dm_ph = 180 / pi * cph(dm_t)
meas ac dm_fc when dm_db=0 fall=1
set dm_crossover = $&dm_fc
meas ac dm_phase find dm_ph at=dm_fc
meas ac dm_dc_db find dm_db at=10k
alter iprobe_r ac = 0
alter iprobe_s ac = 0

* inject common-mode voltage, then current
alter vprobe_cm ac = 1
ac dec 20 10k 2g
let cm_va = v(xdut.cmfb_gate)
let cm_vb = v(xdut.cmfb)
alter vprobe_cm ac = 0
alter iprobe_cm ac = 1
ac dec 20 10k 2g
let cm_ib = vprobe_cm#branch
let cm_tv = -ac3.cm_vb / ac3.cm_va
let cm_ti = cm_ib / (1 - cm_ib)
let cm_t = (cm_tv * cm_ti - 1) / (cm_tv + cm_ti + 2)
let cm_db = db(cm_t)
let cm_ph = 180 / pi * cph(cm_t)
meas ac cm_fc when cm_db=0 fall=1
meas ac cm_phase find cm_ph at=cm_fc
meas ac cm_dc_db find cm_db at=10k

* report the margins, zero when the operating point is wrong
let pm = 180 + ac2.dm_phase
let cm_pm = 180 + cm_phase
if $op_ok
  echo "operating point ok"
else
  echo "operating point off, margins reported as 0"
  let pm = 0
  let cm_pm = 0
end
echo "dm_crossover_hz = $dm_crossover"
echo "cm_crossover_hz = $&cm_fc"
echo "ocm_error_mv = $ocm_error_mv"
echo "pm_deg = $&pm"
echo "cm_pm_deg = $&cm_pm"
.endc
