midcol read noise, column sampling

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
$COLPROC_INCLUDE
.include $ROOT/spice/midcol_column.spice
.options sparse

* supply and pixel node
* The pixel node is the noise input, so a source holds it at its dark level just after the hard reset,
* which also keeps the reset kT/C out.
vdda vdda 0 {vdd}
vpd pd 0 dc {vdd - 0.02} ac 1

* row in the signal sample, selected and out of reset
vrst rst_src 0 {vdd}
rrst rst_src rst_b 50 noisy=0
vsel sel_src 0 0
rsel sel_src sel_b 50 noisy=0
vrst_off rst_off_src 0 {vdd}
rrst_off rst_off_src rst_off_b 50 noisy=0

* unselected rows start from the reset level
rpd_off rst_off_src xcol.pd_off 1g noisy=0
rpd_wait rst_off_src xcol.pd_wait 1g noisy=0

* column load and the fifteen references that share its bias line
ild vdda ibias_ld 16u
vld ld_src 0 {vdd}
rld ld_src ld_en 50 noisy=0
vidle idle_src 0 0
ridle idle_src ld_off 50 noisy=0
xref1 vdda ld_off ibias_ld vdda 0 midcol_colload
xref2 vdda ld_off ibias_ld vdda 0 midcol_colload
xref3 vdda ld_off ibias_ld vdda 0 midcol_colload
xref4 vdda ld_off ibias_ld vdda 0 midcol_colload
xref5 vdda ld_off ibias_ld vdda 0 midcol_colload
xref6 vdda ld_off ibias_ld vdda 0 midcol_colload
xref7 vdda ld_off ibias_ld vdda 0 midcol_colload
xref8 vdda ld_off ibias_ld vdda 0 midcol_colload
xref9 vdda ld_off ibias_ld vdda 0 midcol_colload
xref10 vdda ld_off ibias_ld vdda 0 midcol_colload
xref11 vdda ld_off ibias_ld vdda 0 midcol_colload
xref12 vdda ld_off ibias_ld vdda 0 midcol_colload
xref13 vdda ld_off ibias_ld vdda 0 midcol_colload
xref14 vdda ld_off ibias_ld vdda 0 midcol_colload
xref15 vdda ld_off ibias_ld vdda 0 midcol_colload

* sample-and-hold in SHS with the bottom plates on the clamp
vshs shs_src 0 {vdd}
rshs shs_src shs 50 noisy=0
rshr idle_src shr 50 noisy=0
rclamp_on shs_src clamp 50 noisy=0
rbpgnd idle_src bpgnd 50 noisy=0
vclamp_src clamp_level 0 1.1
rclamp clamp_level vclamp 200 noisy=0

* column processor deselected
rcol_sel idle_src col_sel 50 noisy=0
rcol_sel_b shs_src col_sel_b 50 noisy=0
rcrowbar idle_src crowbar 50 noisy=0
rcrowbar_b shs_src crowbar_b 50 noisy=0
isf ibias_sf 0 2.5u
rbus_s bus_s 0 1g noisy=0
rbus_r bus_r 0 1g noisy=0

xcol pd rst_b sel_b rst_off_b rst_off_b ld_en ibias_ld shs shr clamp bpgnd vclamp col_sel col_sel_b crowbar crowbar_b
+ ibias_sf bus_s bus_r vdda 0 midcol_column

.control
set num_threads=1

* report the operating point
op
let load_ua = 1e6 * $Q{pixel_id}
let c_s = $Q{c_s}
let c_r = $Q{c_r}
echo "noise_value col_dark $&v(xcol.col)"
echo "noise_value sampled_s $&v(xcol.xproc.hold_s)"
echo "noise_value bottom_s $&v($NET{xcol.xproc.xsh.bot_s})"
echo "noise_value load_ua $&load_ua"
echo "noise_value c_s $&c_s"
echo "noise_value c_r $&c_r"

* gain from the pixel node onto C_S
ac lin 1 10k 10k
let a_px = mag(v(xcol.xproc.hold_s, $NET{xcol.xproc.xsh.bot_s}))
echo "noise_value a_px $&a_px"

* noise across C_S while it samples
set sqrnoise
set filetype=ascii
noise v(xcol.xproc.hold_s, $NET{xcol.xproc.xsh.bot_s}) vpd dec 20 1k 10g 1
setplot previous
write column_noise.raw
setplot next
echo "noise_value noise_total $&onoise_total"
.endc

.end
