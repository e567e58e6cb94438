* midcol ramp read through four columns

.include $ROOT/spice/midcol_control.spice
.include $ROOT/spice/midcol_colproc.spice
.include $ROOT/spice/midcol_column.spice
.include $ROOT/spice/midcol_channel.spice

.param vclamp_v=1.1 ibias_amp=20u ibias_sf=40u
.param iph_max=20n ramp_top=0.95

vhold hold_src 0 0
.include $ROOT/benches/chain.inc

* Drivers of the four columns read
xd_cs0 l_cs0 cs0 csb0 vdd_logic vdda 0 midcol_driver
xd_cs1 l_cs1 cs1 csb1 vdd_logic vdda 0 midcol_driver
xd_cs2 l_cs2 cs2 csb2 vdd_logic vdda 0 midcol_driver
xd_cs3 l_cs3 cs3 csb3 vdd_logic vdda 0 midcol_driver
xd_cb0 l_cb0 cb0 cbb0 vdd_logic vdda 0 midcol_driver
xd_cb1 l_cb1 cb1 cbb1 vdd_logic vdda 0 midcol_driver
xd_cb2 l_cb2 cb2 cbb2 vdd_logic vdda 0 midcol_driver
xd_cb3 l_cb3 cb3 cbb3 vdd_logic vdda 0 midcol_driver

* Four columns and twelve more as bus load
ild vdda ibias_ld 4u
x0 pd0 rst_far sel_far rst_off_b shut_far ld_en ibias_ld shs shr clamp bpgnd vclamp cs0 csb0 cb0 cbb0 ibias_sf bus_s bus_r vdda 0 midcol_column
x1 pd1 rst_far sel_far rst_off_b shut_far ld_en ibias_ld shs shr clamp bpgnd vclamp cs1 csb1 cb1 cbb1 ibias_sf bus_s bus_r vdda 0 midcol_column
x2 pd2 rst_far sel_far rst_off_b shut_far ld_en ibias_ld shs shr clamp bpgnd vclamp cs2 csb2 cb2 cbb2 ibias_sf bus_s bus_r vdda 0 midcol_column
x3 pd3 rst_far sel_far rst_off_b shut_far ld_en ibias_ld shs shr clamp bpgnd vclamp cs3 csb3 cb3 cbb3 ibias_sf bus_s bus_r vdda 0 midcol_column
xidle bus_s bus_r ibias_sf vdda 0 midcol_idle_columns count=12

* Photocurrent of each pixel. It flows while exposed, with 5 ns edges, and
* stops softly when the pixel is its exposure step below VDDA, so that the
* ramp reaches the same pixel-node levels at every corner. Line 1 starts at
* 3.03 us and line 2 at 9.03 us, and each exposure ends just before its
* line selects the row, so both lines see the same column history. The
* column then pulls each pixel node about a tenth further down through its
* follower, so the top step of 0.95 V reads near 1.0 V.
vexpose expose 0 pwl(0 0 1.55u 0 1.555u 1 2.99u 1 2.995u 0 5.54u 0 5.545u 1 8.99u 1 8.995u 0)

* Add dark_v under every step, as the dark current of a long integration
* does. A step of -1 keeps the dark pixel unlit when there is no dark drop.
.param dark_step={dark_v > 0 ? dark_v : -1}
vstep0 step0 0 pwl(0 {dark_step} 5.53u {dark_step} 5.535u {dark_v+4*ramp_top/7})
vstep1 step1 0 pwl(0 {dark_v+1*ramp_top/7} 5.53u {dark_v+1*ramp_top/7} 5.535u {dark_v+5*ramp_top/7})
vstep2 step2 0 pwl(0 {dark_v+2*ramp_top/7} 5.53u {dark_v+2*ramp_top/7} 5.535u {dark_v+6*ramp_top/7})
vstep3 step3 0 pwl(0 {dark_v+3*ramp_top/7} 5.53u {dark_v+3*ramp_top/7} 5.535u {dark_v+7*ramp_top/7})
bph0 pd0 0 i={iph_max}*v(expose)*0.5*(1+tanh((v(pd0)-v(vdda)+v(step0))/5m))
bph1 pd1 0 i={iph_max}*v(expose)*0.5*(1+tanh((v(pd1)-v(vdda)+v(step1))/5m))
bph2 pd2 0 i={iph_max}*v(expose)*0.5*(1+tanh((v(pd2)-v(vdda)+v(step2))/5m))
bph3 pd3 0 i={iph_max}*v(expose)*0.5*(1+tanh((v(pd3)-v(vdda)+v(step3))/5m))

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
save pd0 pd1 pd2 pd3 out_p out_n shs shr sample vdda shut_far x0.pd_wait
tran 0.2n 12.45u 0 1n
rusage all > rusage.txt

* Take the pixel node at the opening of SHS and SHR in each line
let half = v(vdda)[length(v(vdda))-1]/2
meas tran t_shs1 when v(shs)=$&half fall=1 td=2.9u
meas tran t_shs2 when v(shs)=$&half fall=2 td=2.9u
meas tran t_shr1 when v(shr)=$&half fall=1 td=2.9u
meas tran t_shr2 when v(shr)=$&half fall=2 td=2.9u

* Check the shutter row was reset in line 1, and how long before SHR closed
meas tran t_shut_on when v(shut_far)=$&half fall=1 td=2.9u
meas tran t_shut_off when v(shut_far)=$&half rise=1 td=2.9u
meas tran wait_before find v(x0.pd_wait) at=$&t_shs1
meas tran wait_after find v(x0.pd_wait) at=$&t_shr1
let shutter_clear_us = (t_shr1 - t_shut_off)*1e6
let shutter_rise_v = wait_after - wait_before
print shutter_clear_us shutter_rise_v

let dpd = vector(8)
let k = 0
repeat 4
  meas tran s1 find v(pd$&k) at=$&t_shs1
  meas tran r1 find v(pd$&k) at=$&t_shr1
  meas tran s2 find v(pd$&k) at=$&t_shs2
  meas tran r2 find v(pd$&k) at=$&t_shr2
  let dpd[k] = r1 - s1
  let dpd[k+4] = r2 - s2
  let k = k + 1
end

* Take the output at the falling edge of sample in slots 0 to 3
let vout = v(out_p) - v(out_n)
let dout = vector(8)
let k = 0
repeat 4
  let edge1 = k + 1
  let edge2 = k + 17
  meas tran ts1 when v(sample)=0.8 fall=$&edge1 td=2.9u
  meas tran ts2 when v(sample)=0.8 fall=$&edge2 td=2.9u
  meas tran o1 find vout at=$&ts1
  meas tran o2 find vout at=$&ts2
  let dout[k] = o1
  let dout[k+4] = o2
  let k = k + 1
end

* Hand the reads to the ramp measurement
echo "read pixel_v output_v" > reads.txt
let k = 0
repeat 8
  let pixel_v = dpd[k]
  let output_v = dout[k]
  echo "read $&pixel_v $&output_v" >> reads.txt
  let k = k + 1
end
print dpd dout
.endc
