midcol read noise, column readout and amplifier

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
$COLPROC_INCLUDE
.include $ROOT/spice/midcol_column.spice
.include $ROOT/spice/midcol_channel.spice
.options sparse
.param col_dark=$COL_DARK
.param hold_dark={col_dark - 1.1}
.param probe_ohms=1g

* supply
vdda vdda 0 {vdd}

* column after both samples, hold nodes at the dark level
* The hold nodes are held only by C_R and C_S in the slot, so 1 GOhm bench paths set their operating point.
vcol col_src 0 dc {col_dark} ac 1
rcol col_src col 1k noisy=0
vhold hold_src 0 {hold_dark}
rhold_r hold_src xproc.hold_r 1g noisy=0
rhold_s hold_src xproc.hold_s 1g noisy=0
ihold_r 0 xproc.hold_r dc 0 ac 0
ihold_s 0 xproc.hold_s dc 0 ac 0
vclamp_src clamp_level 0 1.1
rclamp clamp_level vclamp 200 noisy=0

* slot controls, column selected and crowbar open
voff off_src 0 0
von on_src 0 {vdd}
rshs off_src shs 50 noisy=0
rshr off_src shr 50 noisy=0
rclamp_on off_src clamp 50 noisy=0
rbpgnd on_src bpgnd 50 noisy=0
rcol_sel on_src col_sel 50 noisy=0
rcol_sel_b off_src col_sel_b 50 noisy=0
vcrowbar crowbar_src 0 0
vcrowbar_b crowbar_b_src 0 {vdd}
rcrowbar crowbar_src crowbar 50 noisy=0
rcrowbar_b crowbar_b_src crowbar_b 50 noisy=0

* follower bias line, 2.5 uA for each of sixteen columns
isf ibias_sf 0 40u

* column processor, bus and amplifier with its 2 pF loads
xproc col shs shr clamp bpgnd vclamp col_sel col_sel_b crowbar crowbar_b ibias_sf bus_s bus_r vdda 0 midcol_colproc
xidle bus_s bus_r ibias_sf vdda 0 midcol_idle_columns count=15
xbus_s bus_s amp_s 0 midcol_busline
xbus_r bus_r amp_r 0 midcol_busline
xamp amp_s amp_r amp_rst amp_rst_b cmfb_p1 cmfb_p2 ibias out_p out_n vdda 0 midcol_chargeamp
cload_p out_p 0 2p
cload_n out_n 0 2p
iamp vdda ibias 20u

* amplifier controls, reset with the CMFB clocked every 40 ns
* The clock stops after 65 cycles, near 2.6 us, so that the reset state recorded at
* 2.99 us carries no clock feedthrough, as at the sequencer's release
* (doc/notes/chargeamp_transfer_op_extracted.md).
vrst rst_drive 0 dc {vdd}
vrst_b rst_b_drive 0 dc 0
vp1 p1_drive 0 pulse(0 {vdd} 10n 1.5n 1.5n 8.5n 40n 65)
vp2 p2_drive 0 pulse(0 {vdd} 30n 1.5n 1.5n 8.5n 40n 65)
rrst rst_drive amp_rst 200 noisy=0
rrst_b rst_b_drive amp_rst_b 200 noisy=0
rp1 p1_drive cmfb_p1 200 noisy=0
rp2 p2_drive cmfb_p2 200 noisy=0

* hold paths for the amplifier's floating nodes
vin_r in_r_hold 0 dc {0.46 * vdd}
vin_s in_s_hold 0 dc {0.46 * vdd}
rhold_ir in_r_hold xamp.in_r 1g noisy=0
rhold_is in_s_hold xamp.in_s 1g noisy=0
vcc_p out_p cc_p dc 0
vcc_n out_n cc_n dc 0
rhold_cp cc_p xamp.cmfb 2g noisy=0
rhold_cn cc_n xamp.cmfb 2g noisy=0

* input probes across the jumpers, for the noise gain
vprobe_r xamp.gate_r xamp.in_r dc 0 ac 0
vprobe_s xamp.gate_s xamp.in_s dc 0 ac 0

* thermal-noise probes across the switches that stay closed
* The kit's noise of a fully-on nfet_g5v0d10v5 is wrong, so each switch's channel noise is taken from the noise of
* this resistor scaled by its resistance times the switch conductance.
rprobe_cb xproc.hold_r xproc.hold_s {probe_ohms}
rprobe_gr $NET{xproc.xsh.bot_r} 0 {probe_ohms}
rprobe_gs $NET{xproc.xsh.bot_s} 0 {probe_ohms}
rprobe_sr $NET{xproc.xdds.src_r} bus_r {probe_ohms}
rprobe_ss $NET{xproc.xdds.src_s} bus_s {probe_ohms}
rprobe_xp out_p xamp.fb_p {probe_ohms}
rprobe_xn out_n xamp.fb_n {probe_ohms}
rprobe_fp xamp.fb_p xamp.vref {probe_ohms}
rprobe_fn xamp.fb_n xamp.vref {probe_ohms}

* charge left on the amplifier inputs at the reset release, referred to the output
* obs = noise_gain v(in_r, in_s) - a_bus v(amp_r, amp_s) - v(fb_p, fb_n). The gains are set from the AC runs.
eobs_in obs obs_bus xamp.in_r xamp.in_s 1
eobs_bus obs_bus obs_fb amp_s amp_r 1
eobs_fb obs_fb 0 xamp.fb_n xamp.fb_p 1

.control
set num_threads=1
save out_p out_n xamp.in_r xamp.in_s xamp.cmfb xamp.vref vdda

* settle the reset phase
tran 0.5n 3u
let ocm = (v(out_p) + v(out_n)) / 2
let vcc = ocm - v(xamp.cmfb)
meas tran reset_ocm find ocm at=2.99u
meas tran reset_vcc find vcc at=2.99u
meas tran reset_in_r find v(xamp.in_r) at=2.99u
meas tran reset_in_s find v(xamp.in_s) at=2.99u
meas tran supply find v(vdda) at=2.99u
echo "noise_value reset_ocm $&reset_ocm"
set supply = $&supply

* hold the floating nodes at their reset-phase voltages
* The transient's save list would also limit the noise vectors, so it is dropped here.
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

* check the reset phase from the held nodes
op
let reset_op_ocm = (v(out_p) + v(out_n)) / 2
echo "noise_value reset_op_ocm $&reset_op_ocm"

* transfer with the crowbar open, for the gains
alter vrst dc = 0
alter vrst_b dc = $supply
op
let open_ocm = (v(out_p) + v(out_n)) / 2
let open_diff = v(out_p) - v(out_n)
echo "noise_value open_ocm $&open_ocm"
echo "noise_value open_diff $&open_diff"
echo "noise_value open_vref $&v(xamp.vref)"
echo "noise_value hold_set $&v(hold_src)"
echo "noise_value hold_r $&v(xproc.hold_r)"
echo "noise_value hold_s $&v(xproc.hold_s)"
let c_f = $Q{c_f}
echo "noise_value c_f $&c_f"

* drive the hold nodes apart for the gain to the output
alter ihold_r ac = 1
alter ihold_s ac = -1
ac lin 1 100k 100k
let a_hold = mag(v(out_p, out_n) / v(xproc.hold_r, xproc.hold_s))
let a_bus = mag(v(out_p, out_n) / v(amp_r, amp_s))
let a_sf = mag(v(bus_r, bus_s) / v(xproc.hold_r, xproc.hold_s))
echo "noise_value a_hold $&a_hold"
echo "noise_value a_bus $&a_bus"
echo "noise_value a_sf $&a_sf"
set a_bus = $&a_bus
alter ihold_r ac = 0
alter ihold_s ac = 0

* drive the amplifier inputs for the noise gain
alter vprobe_r ac = 0.5
alter vprobe_s ac = -0.5
ac lin 1 100k 100k
let noise_gain = mag(v(out_p, out_n) / (v(xamp.gate_r, xamp.in_r) - v(xamp.gate_s, xamp.in_s)))
echo "noise_value noise_gain $&noise_gain"
set noise_gain = $&noise_gain
alter vprobe_r ac = 0
alter vprobe_s ac = 0

* reset phase noise of the charge stored at the release
alter eobs_in gain = $noise_gain
alter eobs_bus gain = $a_bus
let observer_in = @eobs_in[gain]
let observer_bus = @eobs_bus[gain]
echo "noise_value observer_in $&observer_in"
echo "noise_value observer_bus $&observer_bus"
alter vrst dc = $supply
alter vrst_b dc = 0
op
let reset_check_ocm = (v(out_p) + v(out_n)) / 2
echo "noise_value reset_check_ocm $&reset_check_ocm"
let probe_ohms = @rprobe_cb[resistance]
echo "noise_value probe_ohms $&probe_ohms"
let g_cb = $Q{g_cb}
let g_gr = $Q{g_gr}
let g_gs = $Q{g_gs}
let g_sr = $Q{g_sr}
let g_ss = $Q{g_ss}
let g_xp = $Q{g_xp}
let g_xn = $Q{g_xn}
let g_fp = $Q{g_fp}
let g_fn = $Q{g_fn}
echo "noise_value reset_g_cb $&g_cb"
echo "noise_value reset_g_gr $&g_gr"
echo "noise_value reset_g_gs $&g_gs"
echo "noise_value reset_g_sr $&g_sr"
echo "noise_value reset_g_ss $&g_ss"
echo "noise_value reset_g_xp $&g_xp"
echo "noise_value reset_g_xn $&g_xn"
echo "noise_value reset_g_fp $&g_fp"
echo "noise_value reset_g_fn $&g_fn"
set sqrnoise
set filetype=ascii
noise v(obs) vcol dec 20 1meg 10g 1
setplot previous
write reset_noise.raw
setplot next
echo "noise_value reset_total $&onoise_total"

* transfer noise at the output with the crowbar closed
alter vrst dc = 0
alter vrst_b dc = $supply
alter vcrowbar dc = $supply
alter vcrowbar_b dc = 0
op
let transfer_ocm = (v(out_p) + v(out_n)) / 2
let transfer_diff = v(out_p) - v(out_n)
let follower_r_ua = 1e6 * abs($Q{follower_r_id})
let follower_s_ua = 1e6 * abs($Q{follower_s_id})
echo "noise_value transfer_ocm $&transfer_ocm"
echo "noise_value transfer_diff $&transfer_diff"
echo "noise_value transfer_vref $&v(xamp.vref)"
echo "noise_value follower_r_ua $&follower_r_ua"
echo "noise_value follower_s_ua $&follower_s_ua"
let g_cb = $Q{g_cb}
let g_gr = $Q{g_gr}
let g_gs = $Q{g_gs}
let g_sr = $Q{g_sr}
let g_ss = $Q{g_ss}
let g_xp = $Q{g_xp}
let g_xn = $Q{g_xn}
let g_fp = $Q{g_fp}
let g_fn = $Q{g_fn}
echo "noise_value transfer_g_cb $&g_cb"
echo "noise_value transfer_g_gr $&g_gr"
echo "noise_value transfer_g_gs $&g_gs"
echo "noise_value transfer_g_sr $&g_sr"
echo "noise_value transfer_g_ss $&g_ss"
echo "noise_value transfer_g_xp $&g_xp"
echo "noise_value transfer_g_xn $&g_xn"
echo "noise_value transfer_g_fp $&g_fp"
echo "noise_value transfer_g_fn $&g_fn"
noise v(out_p, out_n) vcol dec 20 1meg 10g 1
setplot previous
write transfer_noise.raw
setplot next
echo "noise_value transfer_total $&onoise_total"
.endc

.end
