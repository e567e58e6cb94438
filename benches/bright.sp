midcol bright-light read through seven columns

.include $ROOT/spice/midcol_control.spice
.include $ROOT/spice/midcol_colproc.spice
.include $ROOT/spice/midcol_column.spice
.include $ROOT/spice/midcol_channel.spice

.param vclamp_v=1.1 ibias_amp=20u ibias_sf=40u
.param iph_full=20n full=0.95 iph_over=60n iph_unit=1.3n

vhold hold_src 0 0
.include $ROOT/benches/chain.inc

* Drivers of the seven columns read
xd_cs0 l_cs0 cs0 csb0 vdd_logic vdda 0 midcol_driver
xd_cs1 l_cs1 cs1 csb1 vdd_logic vdda 0 midcol_driver
xd_cs2 l_cs2 cs2 csb2 vdd_logic vdda 0 midcol_driver
xd_cs3 l_cs3 cs3 csb3 vdd_logic vdda 0 midcol_driver
xd_cs4 l_cs4 cs4 csb4 vdd_logic vdda 0 midcol_driver
xd_cs5 l_cs5 cs5 csb5 vdd_logic vdda 0 midcol_driver
xd_cs6 l_cs6 cs6 csb6 vdd_logic vdda 0 midcol_driver
xd_cb0 l_cb0 cb0 cbb0 vdd_logic vdda 0 midcol_driver
xd_cb1 l_cb1 cb1 cbb1 vdd_logic vdda 0 midcol_driver
xd_cb2 l_cb2 cb2 cbb2 vdd_logic vdda 0 midcol_driver
xd_cb3 l_cb3 cb3 cbb3 vdd_logic vdda 0 midcol_driver
xd_cb4 l_cb4 cb4 cbb4 vdd_logic vdda 0 midcol_driver
xd_cb5 l_cb5 cb5 cbb5 vdd_logic vdda 0 midcol_driver
xd_cb6 l_cb6 cb6 cbb6 vdd_logic vdda 0 midcol_driver

* Slots 0 to 6 read dark, overexposed, dark, 10 and 100 times full-scale
* light, dark and full scale. Nine more columns are bus load.
ild vdda ibias_ld 7u
x0 pd0 rst_far sel_far rst_off_b shut_far ld_en ibias_ld shs shr clamp bpgnd vclamp cs0 csb0 cb0 cbb0 ibias_sf bus_s bus_r vdda 0 midcol_column
x1 pd1 rst_far sel_far rst_off_b shut_far ld_en ibias_ld shs shr clamp bpgnd vclamp cs1 csb1 cb1 cbb1 ibias_sf bus_s bus_r vdda 0 midcol_column
x2 pd2 rst_far sel_far rst_off_b shut_far ld_en ibias_ld shs shr clamp bpgnd vclamp cs2 csb2 cb2 cbb2 ibias_sf bus_s bus_r vdda 0 midcol_column
x3 pd3 rst_far sel_far rst_off_b shut_far ld_en ibias_ld shs shr clamp bpgnd vclamp cs3 csb3 cb3 cbb3 ibias_sf bus_s bus_r vdda 0 midcol_column
x4 pd4 rst_far sel_far rst_off_b shut_far ld_en ibias_ld shs shr clamp bpgnd vclamp cs4 csb4 cb4 cbb4 ibias_sf bus_s bus_r vdda 0 midcol_column
x5 pd5 rst_far sel_far rst_off_b shut_far ld_en ibias_ld shs shr clamp bpgnd vclamp cs5 csb5 cb5 cbb5 ibias_sf bus_s bus_r vdda 0 midcol_column
x6 pd6 rst_far sel_far rst_off_b shut_far ld_en ibias_ld shs shr clamp bpgnd vclamp cs6 csb6 cb6 cbb6 ibias_sf bus_s bus_r vdda 0 midcol_column
xidle bus_s bus_r ibias_sf vdda 0 midcol_idle_columns count=9

* Expose the overexposed and full-scale pixels between the start's reset and
* line 1, as the read bench does, with the light off from rst to the end of
* SHR. The bright pixels stay lit through the whole line at 10 and 100 times
* the full-scale rate of a two-line integration (16 fC in 12 us). Every
* source fades out over a few tens of millivolts, the bright ones 0.1 V above
* ground, because a hard source into forward bias stalls the time step.
vexpose expose 0 pwl(0 0 1.55u 0 1.555u 1 2.99u 1 2.995u 0)
bph1 pd1 0 i={iph_over}*v(expose)*0.5*(1+tanh((v(pd1)-0.1)/30m))

* Light the bright pixels once the supplies are up. Lit from 0 s, they held
* the time step near 6 fs from 4.3 ns on at slow_cold, while VDDA was still
* a few tens of millivolts and no node had been reset.
vlit lit 0 pwl(0 0 0.6u 0 0.605u 1)
bph3 pd3 0 i={10*iph_unit}*v(lit)*0.5*(1+tanh((v(pd3)-0.1)/30m))
bph4 pd4 0 i={100*iph_unit}*v(lit)*0.5*(1+tanh((v(pd4)-0.1)/30m))
bph6 pd6 0 i={iph_full}*v(expose)*0.5*(1+tanh((v(pd6)-v(vdda)+{full})/5m))

.control
set num_threads=1

* Keep the chain benches' tolerances, since the hold and amplifier input
* nodes float
set xtrtol=7
option reltol=1e-4

* Solve with KLU, which runs these decks about a fifth faster than Sparse 1.3
option klu
save out_p out_n shs shr bpgnd sample vdda pd6 x0.xproc.hold_s x0.xproc.hold_r x1.xproc.hold_s x1.xproc.hold_r x2.xproc.hold_s x2.xproc.hold_r x3.xproc.hold_s x3.xproc.hold_r x4.xproc.hold_s x4.xproc.hold_r x5.xproc.hold_s x5.xproc.hold_r x6.xproc.hold_s x6.xproc.hold_r
tran 0.2n 7.05u 0 1n
rusage all > rusage.txt

* Find line 1's bottom-plate switch and its sampling edges
let half = v(vdda)[length(v(vdda))-1]/2
meas tran t_bpgnd when v(bpgnd)=$&half rise=1 td=2.9u
meas tran t_shs when v(shs)=$&half fall=1 td=2.9u
meas tran t_shr when v(shr)=$&half fall=1 td=2.9u
meas tran fs_shs find v(pd6) at=$&t_shs
meas tran fs_shr find v(pd6) at=$&t_shr
let full_pixel_v = fs_shr - fs_shs

* Take the lowest hold node of every column once the plates are on ground
let t_end = time[length(time)-1]
meas tran hold_s0 min v(x0.xproc.hold_s) from=$&t_bpgnd to=$&t_end
meas tran hold_r0 min v(x0.xproc.hold_r) from=$&t_bpgnd to=$&t_end
meas tran hold_s1 min v(x1.xproc.hold_s) from=$&t_bpgnd to=$&t_end
meas tran hold_r1 min v(x1.xproc.hold_r) from=$&t_bpgnd to=$&t_end
meas tran hold_s2 min v(x2.xproc.hold_s) from=$&t_bpgnd to=$&t_end
meas tran hold_r2 min v(x2.xproc.hold_r) from=$&t_bpgnd to=$&t_end
meas tran hold_s3 min v(x3.xproc.hold_s) from=$&t_bpgnd to=$&t_end
meas tran hold_r3 min v(x3.xproc.hold_r) from=$&t_bpgnd to=$&t_end
meas tran hold_s4 min v(x4.xproc.hold_s) from=$&t_bpgnd to=$&t_end
meas tran hold_r4 min v(x4.xproc.hold_r) from=$&t_bpgnd to=$&t_end
meas tran hold_s5 min v(x5.xproc.hold_s) from=$&t_bpgnd to=$&t_end
meas tran hold_r5 min v(x5.xproc.hold_r) from=$&t_bpgnd to=$&t_end
meas tran hold_s6 min v(x6.xproc.hold_s) from=$&t_bpgnd to=$&t_end
meas tran hold_r6 min v(x6.xproc.hold_r) from=$&t_bpgnd to=$&t_end
let lows = vector(14)
let lows[0] = hold_s0
let lows[1] = hold_r0
let lows[2] = hold_s1
let lows[3] = hold_r1
let lows[4] = hold_s2
let lows[5] = hold_r2
let lows[6] = hold_s3
let lows[7] = hold_r3
let lows[8] = hold_s4
let lows[9] = hold_r4
let lows[10] = hold_s5
let lows[11] = hold_r5
let lows[12] = hold_s6
let lows[13] = hold_r6
let min_hold_v = vecmin(lows)

* Take the output at the falling edge of sample in slots 0 to 6
let vout = v(out_p) - v(out_n)
meas tran t_sample0 when v(sample)=0.8 fall=1 td=2.9u
meas tran read0 find vout at=$&t_sample0
meas tran t_sample1 when v(sample)=0.8 fall=2 td=2.9u
meas tran read1 find vout at=$&t_sample1
meas tran t_sample2 when v(sample)=0.8 fall=3 td=2.9u
meas tran read2 find vout at=$&t_sample2
meas tran t_sample3 when v(sample)=0.8 fall=4 td=2.9u
meas tran read3 find vout at=$&t_sample3
meas tran t_sample4 when v(sample)=0.8 fall=5 td=2.9u
meas tran read4 find vout at=$&t_sample4
meas tran t_sample5 when v(sample)=0.8 fall=6 td=2.9u
meas tran read5 find vout at=$&t_sample5
meas tran t_sample6 when v(sample)=0.8 fall=7 td=2.9u
meas tran read6 find vout at=$&t_sample6

* Compare the later dark reads with the first, and the bright reads with full scale
let shifts = vector(2)
let shifts[0] = abs(read2 - read0)
let shifts[1] = abs(read5 - read0)
let dark_shift_mv = 1000*vecmax(shifts)
let margins = vector(2)
let margins[0] = read3 - read6
let margins[1] = read4 - read6
let bright_margin_mv = 1000*vecmin(margins)
print full_pixel_v read0 read1 read2 read3 read4 read5 read6
print min_hold_v dark_shift_mv bright_margin_mv
.endc
.end
