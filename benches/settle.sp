midcol settling of a full-scale slot

.include $ROOT/spice/midcol_control.spice
.include $ROOT/spice/midcol_colproc.spice
.include $ROOT/spice/midcol_column.spice
.include $ROOT/spice/midcol_channel.spice

.param vclamp_v=1.1 ibias_amp=20u ibias_sf=40u
.param iph_max=20n full=0.98

* Read line 2 with its own timing, but hold slots 1 and 2 for 300 ns at
* their sample clock, so that the output can be watched past the sampling
* edge at 200 ns. Hold line 3 twice in slots 1 and 2: 300 ns before the
* amplifier's reset is released, and 1 us before the sample, so that both
* the reset and the transfer reach their final values. Line 1 is not used,
* because its column history differs from every later line. Line 2 starts at
* 9.03 us, line 3 at 15.63 us. Each hold rises 5 ns before the clock edge
* that samples it, and stops the sequencer two clocks later, after its
* synchroniser.
vhold hold_src 0 pwl(0 0
+ 11.995u 0 11.996u {vdd_logic} 12.295u {vdd_logic} 12.296u 0
+ 12.495u 0 12.496u {vdd_logic} 12.795u {vdd_logic} 12.796u 0
+ 18.455u 0 18.456u {vdd_logic} 18.755u {vdd_logic} 18.756u 0
+ 18.885u 0 18.886u {vdd_logic} 19.885u {vdd_logic} 19.886u 0
+ 19.955u 0 19.956u {vdd_logic} 20.255u {vdd_logic} 20.256u 0
+ 20.385u 0 20.386u {vdd_logic} 21.385u {vdd_logic} 21.386u 0)
.include $ROOT/benches/chain.inc

* Drivers of the three columns read
xd_cs0 l_cs0 cs0 csb0 vdd_logic vdda 0 midcol_driver
xd_cs1 l_cs1 cs1 csb1 vdd_logic vdda 0 midcol_driver
xd_cs2 l_cs2 cs2 csb2 vdd_logic vdda 0 midcol_driver
xd_cb0 l_cb0 cb0 cbb0 vdd_logic vdda 0 midcol_driver
xd_cb1 l_cb1 cb1 cbb1 vdd_logic vdda 0 midcol_driver
xd_cb2 l_cb2 cb2 cbb2 vdd_logic vdda 0 midcol_driver

* A dark column, then two full-scale columns, and thirteen more as bus load
ild vdda ibias_ld 3u
x0 pd0 rst_far sel_far rst_off_b shut_far ld_en ibias_ld shs shr clamp bpgnd vclamp cs0 csb0 cb0 cbb0 ibias_sf bus_s bus_r vdda 0 midcol_column
x1 pd1 rst_far sel_far rst_off_b shut_far ld_en ibias_ld shs shr clamp bpgnd vclamp cs1 csb1 cb1 cbb1 ibias_sf bus_s bus_r vdda 0 midcol_column
x2 pd2 rst_far sel_far rst_off_b shut_far ld_en ibias_ld shs shr clamp bpgnd vclamp cs2 csb2 cb2 cbb2 ibias_sf bus_s bus_r vdda 0 midcol_column
xidle bus_s bus_r ibias_sf vdda 0 midcol_idle_columns count=13

* Expose columns 1 and 2 to a full-scale pixel-node step in every line. Each
* exposure ends just before its line selects the row, so that lines 2 and 3
* see the same column history and the same step.
vexpose expose 0 pwl(0 0 1.55u 0 1.555u 1 2.99u 1 2.995u 0 5.54u 0 5.545u 1 8.99u 1 8.995u 0
+ 11.54u 0 11.545u 1 15.59u 1 15.595u 0)
bph1 pd1 0 i={iph_max}*v(expose)*0.5*(1+tanh((v(pd1)-v(vdda)+{full})/5m))
bph2 pd2 0 i={iph_max}*v(expose)*0.5*(1+tanh((v(pd2)-v(vdda)+{full})/5m))

.control
set num_threads=1

* Keep the default truncation tolerance, which ngspice lowers to 1 for the
* whole circuit once XSPICE devices are present, and tighten reltol instead.
* The floating pixel, hold and amplifier input nodes need it: at reltol=1e-3
* a pixel node's charge drifts by 2 mV over a row's deselect and reselect,
* and at 1e-4 it lies within 0.3 mV of a run at 1e-5.
set xtrtol=7
option reltol=1e-4

* Solve with KLU, which runs these decks about a fifth faster than Sparse 1.3
option klu
save pd1 pd2 out_p out_n shs shr sample vdda bus_s bus_r xamp.in_s xamp.in_r
tran 0.2n 21.45u 0 1n
rusage all > rusage.txt

* Find the slots from the sample strobe, whose falling edge ends a slot. In
* line 2 the held slots end 500 ns after they start.
let vout = v(out_p) - v(out_n)
meas tran slot1_start when v(sample)=0.8 fall=1 td=8.9u
meas tran slot2_start when v(sample)=0.8 fall=2 td=8.9u
meas tran slot3_start when v(sample)=0.8 fall=3 td=8.9u
meas tran dark2_edge when v(sample)=0.8 fall=17 td=8.9u
meas tran held1_edge when v(sample)=0.8 fall=18 td=8.9u
meas tran held2_edge when v(sample)=0.8 fall=19 td=8.9u

* Take the pixel-node steps of lines 2 and 3
let half = v(vdda)[length(v(vdda))-1]/2
meas tran t_shs1 when v(shs)=$&half fall=1 td=8.9u
meas tran t_shr1 when v(shr)=$&half fall=1 td=8.9u
meas tran t_shs2 when v(shs)=$&half fall=2 td=8.9u
meas tran t_shr2 when v(shr)=$&half fall=2 td=8.9u
meas tran s11 find v(pd1) at=$&t_shs1
meas tran r11 find v(pd1) at=$&t_shr1
meas tran s12 find v(pd1) at=$&t_shs2
meas tran r12 find v(pd1) at=$&t_shr2
meas tran s21 find v(pd2) at=$&t_shs1
meas tran r21 find v(pd2) at=$&t_shr1
meas tran s22 find v(pd2) at=$&t_shs2
meas tran r22 find v(pd2) at=$&t_shr2

* Take the final values at the end of the held slots of line 3
meas tran dark2 find vout at=$&dark2_edge
meas tran final1 find vout at=$&held1_edge
meas tran final2 find vout at=$&held2_edge

* Hand the slots and the waveform to the settling measurement
let pixel11 = r11 - s11
let pixel12 = r12 - s12
let pixel21 = r21 - s21
let pixel22 = r22 - s22
echo "slot start_s end_s final_v pixel_v final_pixel_v dark_v" > slots.txt
echo "slot $&slot1_start $&slot2_start $&final1 $&pixel11 $&pixel12 $&dark2" >> slots.txt
echo "slot $&slot2_start $&slot3_start $&final2 $&pixel21 $&pixel22 $&dark2" >> slots.txt
wrdata settle_wave.txt vout
let input_difference = v(xamp.in_r) - v(xamp.in_s)
let bus_difference = v(bus_r) - v(bus_s)
wrdata settle_inputs.txt input_difference bus_difference
.endc
.end
