midcol column line read with a stand-in column processor

.include $ROOT/spice/midcol_column.spice

* Stand-in column processor, so that the column can be checked on its own. It loads the column
* as the sample-and-hold does: 2 pF on each side through a transmission gate, with the bottom
* plates on the clamp line. The other ports are left open.
.subckt midcol_colproc col shs shr clamp bpgnd vclamp col_sel col_sel_b crowbar crowbar_b ibias_sf
+ bus_s bus_r vdda vss
xinv_s_p shs_b shs vdda vdda sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
xinv_s_n shs_b shs vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
xinv_r_p shr_b shr vdda vdda sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
xinv_r_n shr_b shr vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
xgate_s_n col shs hold_s vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
xgate_s_p col shs_b hold_s vdda sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=1
xgate_r_n col shr hold_r vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
xgate_r_p col shr_b hold_r vdda sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=1
xcap_s hold_s vclamp sky130_fd_pr__cap_mim_m3_1 W=13.5 L=36 m=2
xcap_r hold_r vclamp sky130_fd_pr__cap_mim_m3_1 W=13.5 L=36 m=2
* Estimate the bottom-plate parasitic at 1.5 percent of 4 pF
cbottom vclamp vss 60f
.ends midcol_colproc

.param qfull=16f stretch=0 light=1
.options reltol=1e-4

* Supply the column from its own source, to read the load current
vsupply vdda 0 {vdd}
vsupply_column vdda_column 0 {vdd}

* Line k starts at 3.5 us + 5 us k and follows the channel's line sequence. Before the first line
* the row is selected and reset once, so the column and both hold nodes start at the dark level,
* which makes the first line, a saturated one, the slowest to settle. The parameter stretch
* delays every edge after the first SHS opens.

* Drive the row lines with 5 ns edges
vrst rst_drive 0 pwl(0 0 50n 0 55n {vdd} 3.5u {vdd} {4.71u+stretch} {vdd} {4.715u+stretch} 0 {5.01u+stretch} 0
+ {5.015u+stretch} {vdd} {8.5u+stretch} {vdd}) r=3.5u
rrst rst_drive rst_b 50
vsel sel_drive 0 pwl(0 0 200n 0 205n {vdd} 3.5u {vdd} 3.505u 0 {6u+stretch} 0 {6.005u+stretch} {vdd}
+ {8.5u+stretch} {vdd}) r=3.5u
rsel sel_drive sel_b 50

* Drive the column controls with 2 ns edges
vld ld_drive 0 pwl(0 {vdd} 200n {vdd} 202n 0 3.5u 0 3.502u {vdd} {6u+stretch} {vdd} {6.002u+stretch} 0
+ {8.5u+stretch} 0) r=3.5u
rld ld_drive ld_en 50
vclampon clamp_drive 0 pwl(0 {vdd} 200n {vdd} 202n 0 3.5u 0 3.502u {vdd} {6u+stretch} {vdd} {6.002u+stretch} 0
+ {8.5u+stretch} 0) r=3.5u
rclampon clamp_drive clamp 50
vbpgnd bpgnd_drive 0 pwl(0 0 300n 0 302n {vdd} 3.4u {vdd} 3.402u 0 3.5u 0 {6.1u+stretch} 0 {6.102u+stretch} {vdd}
+ {8.4u+stretch} {vdd} {8.402u+stretch} 0 {8.5u+stretch} 0) r=3.5u
rbpgnd bpgnd_drive bpgnd 50
vshs shs_drive 0 pwl(0 {vdd} 150n {vdd} 152n 0 3.5u 0 3.7u 0 3.702u {vdd} {4.7u+stretch} {vdd} {4.702u+stretch} 0
+ {8.5u+stretch} 0) r=3.5u
rshs shs_drive shs 50
vshr shr_drive 0 pwl(0 {vdd} 150n {vdd} 152n 0 3.5u 0 {5.02u+stretch} 0 {5.022u+stretch} {vdd} {5.99u+stretch} {vdd}
+ {5.992u+stretch} 0 {8.5u+stretch} 0) r=3.5u
rshr shr_drive shr 50

* Hold the slot controls off
vslot_off slot_off 0 0
vslot_on slot_on 0 {vdd}
rcol_sel slot_off col_sel 50
rcrowbar slot_off crowbar 50
rcol_sel_b slot_on col_sel_b 50
rcrowbar_b slot_on crowbar_b 50

* Terminate the ports that the stand-in leaves open
rbus_s bus_s 0 1meg
rbus_r bus_r 0 1meg
rbias_sf ibias_sf 0 1meg

* Drive the clamp line
vclamp_source clamp_source 0 1.1
rclamp_source clamp_source vclamp 200

* Bias the load with 1 uA, one sixteenth of the channel's 16 uA
ibias_load vdda ibias_ld 1u

* Discharge the pixel with the photocurrent. Each line's exposure is compressed into 1 us before
* the line, and the pixel then sees its frame-rate current, which is switched off from the start
* of rst to the end of SHR. Lines run at 1.0, 0, 0.2, 0.4, 0.6 and 0.8 of the charge that gives
* a 1.0 V swing.
iphoto pd 0 pwl(
+ 0 0  1.3u 0  1.31u {qfull*1.0/1u}  2.3u {qfull*1.0/1u}
+ 2.31u {qfull*1.0*light/3.1m}  {4.7u+stretch} {qfull*1.0*light/3.1m}  {4.71u+stretch} 0  {5.99u+stretch} 0
+ {6u+stretch} {qfull*1.0*light/3.1m}  {6.29u+stretch} {qfull*1.0*light/3.1m}  {6.3u+stretch} 0  {6.31u+stretch} {qfull*0.0/1u}
+ {7.3u+stretch} {qfull*0.0/1u}  {7.31u+stretch} {qfull*0.0*light/3.1m}  {9.7u+stretch} {qfull*0.0*light/3.1m}  {9.71u+stretch} 0
+ {10.99u+stretch} 0  {11u+stretch} {qfull*0.0*light/3.1m}  {11.29u+stretch} {qfull*0.0*light/3.1m}  {11.3u+stretch} 0
+ {11.31u+stretch} {qfull*0.2/1u}  {12.3u+stretch} {qfull*0.2/1u}  {12.31u+stretch} {qfull*0.2*light/3.1m}  {14.7u+stretch} {qfull*0.2*light/3.1m}
+ {14.71u+stretch} 0  {15.99u+stretch} 0  {16u+stretch} {qfull*0.2*light/3.1m}  {16.29u+stretch} {qfull*0.2*light/3.1m}
+ {16.3u+stretch} 0  {16.31u+stretch} {qfull*0.4/1u}  {17.3u+stretch} {qfull*0.4/1u}  {17.31u+stretch} {qfull*0.4*light/3.1m}
+ {19.7u+stretch} {qfull*0.4*light/3.1m}  {19.71u+stretch} 0  {20.99u+stretch} 0  {21u+stretch} {qfull*0.4*light/3.1m}
+ {21.29u+stretch} {qfull*0.4*light/3.1m}  {21.3u+stretch} 0  {21.31u+stretch} {qfull*0.6/1u}  {22.3u+stretch} {qfull*0.6/1u}
+ {22.31u+stretch} {qfull*0.6*light/3.1m}  {24.7u+stretch} {qfull*0.6*light/3.1m}  {24.71u+stretch} 0  {25.99u+stretch} 0
+ {26u+stretch} {qfull*0.6*light/3.1m}  {26.29u+stretch} {qfull*0.6*light/3.1m}  {26.3u+stretch} 0  {26.31u+stretch} {qfull*0.8/1u}
+ {27.3u+stretch} {qfull*0.8/1u}  {27.31u+stretch} {qfull*0.8*light/3.1m}  {29.7u+stretch} {qfull*0.8*light/3.1m}  {29.71u+stretch} 0
+ {30.99u+stretch} 0  {31u+stretch} {qfull*0.8*light/3.1m}  {31.29u+stretch} {qfull*0.8*light/3.1m}  {31.3u+stretch} 0)

* Place the column
xcolumn pd rst_b sel_b rst_b rst_b ld_en ibias_ld shs shr clamp bpgnd vclamp col_sel col_sel_b crowbar crowbar_b
+ ibias_sf bus_s bus_r vdda_column 0 midcol_column

* Add a load probe, swept on its own for the compliance
xprobe probe_col probe_en probe_bias vdda 0 midcol_colload
iprobe vdda probe_bias 1u
vprobe probe_col 0 1.5
vprobe_en probe_en_drive 0 {vdd}
rprobe_en probe_en_drive probe_en 50

.control
set num_threads=1
save v(pd) v(xcolumn.col) i(vsupply_column)

* Calibrate the exposure to a 1.0 V pixel swing on the first line
set qcal = 16e-15
repeat 3
  alterparam qfull = $qcal
  reset
  tran 0.5n 6.1u 0 1n
  meas tran cal_sat find v(pd) at=4.699u
  meas tran cal_reset find v(pd) at=5.989u
  let qnext = $qcal / (cal_reset - cal_sat)
  set qcal = "$&qnext"
  echo "calibration swing $&cal_reset - $&cal_sat, next charge $qcal"
end

* Stretch SHS by 2 us with the bench light off, for the final value of the first line. The
* photodiode's own leakage still moves the pixel at 85 C, so take that drift out as a line
* fitted to the last 0.5 us.
alterparam qfull = $qcal
alterparam stretch = 2u
alterparam light = 0
reset
tran 0.5n 6.7u 0 1n
meas tran col_sample find v(xcolumn.col) at=4.699u
meas tran col_final find v(xcolumn.col) at=6.699u
meas tran col_tail find v(xcolumn.col) at=6.199u
let drift = (col_final - col_tail)/0.5e-6
let error_shs = abs(v(xcolumn.col) - col_final - drift*(time - 6.699e-6))
meas tran settled_shs when error_shs=1m cross=last from=3.5u to=6.699u
let settle_shs_ns = 1e9*(settled_shs - 3.7e-6)
let shs_error_mv = 1e3*(col_sample - col_final - drift*(4.699e-6 - 6.699e-6))
echo "settle_shs_ns = $&settle_shs_ns"
echo "shs_error_mv = $&shs_error_mv"

* Run six lines at the calibrated charge
echo "running six lines"
alterparam stretch = 0
alterparam light = 1
reset
tran 0.5n 31.1u 0 1n

* Sample each line at the end of SHS and of SHR
let pd_signal = vector(6)
let pd_reset = vector(6)
let col_signal = vector(6)
let col_reset = vector(6)
let k = 0
repeat 6
  let t_shs = 3.5e-6 + 5e-6*k + 1.199e-6
  let t_shr = 3.5e-6 + 5e-6*k + 2.489e-6
  meas tran sample_pd_s find v(pd) at=$&t_shs
  meas tran sample_pd_r find v(pd) at=$&t_shr
  meas tran sample_col_s find v(xcolumn.col) at=$&t_shs
  meas tran sample_col_r find v(xcolumn.col) at=$&t_shr
  let pd_signal[k] = sample_pd_s
  let pd_reset[k] = sample_pd_r
  let col_signal[k] = sample_col_s
  let col_reset[k] = sample_col_r
  let k = k + 1
end
let dpd = pd_reset - pd_signal
let dcol = col_reset - col_signal
print dpd dcol

* Fit the best straight line through the six reads
let mean_x = mean(dpd)
let mean_y = mean(dcol)
let slope = mean((dpd - mean_x)*(dcol - mean_y)) / mean((dpd - mean_x)*(dpd - mean_x))
let residual = dcol - (mean_y + slope*(dpd - mean_x))
let span = vecmax(dcol) - vecmin(dcol)
let inl_pct = 100*vecmax(abs(residual))/span

* Measure the settling in SHR against the sample at its end
let col_final_r = col_reset[0]
let error_shr = abs(v(xcolumn.col) - col_final_r)
meas tran settled_shr when error_shr=1m cross=last from=4.71u to=5.989u
let settle_shr_ns = 1e9*(settled_shr - 5.02e-6)
meas tran supply_line find i(vsupply_column) at=5.989u
meas tran supply_idle find i(vsupply_column) at=3.45u

* Report the line
let pd_reset_v = pd_reset[0]
let pd_sat_v = pd_signal[0]
let swing_v = dpd[0]
let charge = $qcal
let pd_cap_ff = 1e15*charge/swing_v
let uv_per_e = 1.602e-13*swing_v/charge
let full_well_ke = charge/1.602e-16
let col_dark_v = col_reset[0]
let col_dark_shs_v = col_signal[1]
let col_sat_v = col_signal[0]
let a_px = dcol[0]/dpd[0]
let load_ua = 1e6*(supply_idle - supply_line)
echo "pd_reset_v = $&pd_reset_v"
echo "pd_sat_v = $&pd_sat_v"
echo "swing_v = $&swing_v"
echo "pd_cap_ff = $&pd_cap_ff"
echo "uv_per_e = $&uv_per_e"
echo "full_well_ke = $&full_well_ke"
echo "col_dark_v = $&col_dark_v"
echo "col_dark_shs_v = $&col_dark_shs_v"
echo "col_sat_v = $&col_sat_v"
echo "a_px = $&a_px"
echo "a_px_fit = $&slope"
echo "inl_pct = $&inl_pct"
echo "settle_shr_ns = $&settle_shr_ns"
echo "load_ua = $&load_ua"
set col_sat = "$&col_sat_v"

* Sweep the probe load for its compliance
echo "sweeping the load probe"
dc vprobe 0 2.5 5m
let sink = -i(vprobe)
meas dc sink_sat find sink at=$col_sat
let ratio = sink/sink_sat
meas dc compliance when ratio=0.99 cross=1
let load_sat_ua = 1e6*sink_sat
let load_margin_v = $col_sat - compliance
echo "load_sat_ua = $&load_sat_ua"
echo "load_comp_v = $&compliance"
echo "load_margin_v = $&load_margin_v"

* Disable the probe load with the column at 3.0 V
alter vprobe_en dc = 0
alter vprobe dc = 3.0
op
let load_off_na = -1e9*i(vprobe)
echo "load_off_na = $&load_off_na"
.endc

.end
