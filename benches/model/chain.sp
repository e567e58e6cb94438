midcol model check, short chain read of three columns

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
* Control and harness, copied into the run folder with the root filled in
.include control.spice
$COLPROC_INCLUDE
.include $ROOT/spice/midcol_column.spice
.include $ROOT/spice/midcol_channel.spice

.param vclamp_v=1.1 ibias_amp=20u ibias_sf=40u
.param iph_max=20n ramp_top=0.95

vhold hold_src 0 0
.include chain.inc

* Drivers of the three columns read
xd_cs0 l_cs0 cs0 csb0 vdd_logic vdda 0 midcol_driver
xd_cs1 l_cs1 cs1 csb1 vdd_logic vdda 0 midcol_driver
xd_cs2 l_cs2 cs2 csb2 vdd_logic vdda 0 midcol_driver
xd_cb0 l_cb0 cb0 cbb0 vdd_logic vdda 0 midcol_driver
xd_cb1 l_cb1 cb1 cbb1 vdd_logic vdda 0 midcol_driver
xd_cb2 l_cb2 cb2 cbb2 vdd_logic vdda 0 midcol_driver

* Three columns and thirteen more as bus load
ild vdda ibias_ld 3u
x0 pd0 rst_far sel_far rst_off_b shut_far ld_en ibias_ld shs shr clamp bpgnd vclamp cs0 csb0 cb0 cbb0 ibias_sf bus_s bus_r vdda 0 midcol_column
x1 pd1 rst_far sel_far rst_off_b shut_far ld_en ibias_ld shs shr clamp bpgnd vclamp cs1 csb1 cb1 cbb1 ibias_sf bus_s bus_r vdda 0 midcol_column
x2 pd2 rst_far sel_far rst_off_b shut_far ld_en ibias_ld shs shr clamp bpgnd vclamp cs2 csb2 cb2 cbb2 ibias_sf bus_s bus_r vdda 0 midcol_column
xidle bus_s bus_r ibias_sf vdda 0 midcol_idle_columns count=13

* Expose line 1 only, as the read bench exposes it, and stop each pixel
* softly at its step below VDDA: dark, half and the top of the ramp
vexpose expose 0 pwl(0 0 1.55u 0 1.555u 1 2.99u 1 2.995u 0)
bph1 pd1 0 i={iph_max}*v(expose)*0.5*(1+tanh((v(pd1)-v(vdda)+ramp_top/2)/5m))
bph2 pd2 0 i={iph_max}*v(expose)*0.5*(1+tanh((v(pd2)-v(vdda)+ramp_top)/5m))

.control
set num_threads=1

* Keep the chain benches' solver settings
set xtrtol=7
option reltol=1e-4
option klu
save pd0 pd1 pd2 out_p out_n shs shr sample vdda
tran 0.2n 6.25u 0 1n
rusage all > rusage.txt

* Take the pixel node at the opening of SHS and SHR
let half = v(vdda)[length(v(vdda))-1]/2
meas tran t_shs when v(shs)=$&half fall=1 td=2.9u
meas tran t_shr when v(shr)=$&half fall=1 td=2.9u

* Take the output at the falling edge of sample in slots 0 to 2
let vout = v(out_p) - v(out_n)
echo "read pixel_v output_v" > reads.txt
let k = 0
repeat 3
  let edge = k + 1
  meas tran signal find v(pd$&k) at=$&t_shs
  meas tran reset find v(pd$&k) at=$&t_shr
  meas tran t_sample when v(sample)=0.8 fall=$&edge td=2.9u
  meas tran output find vout at=$&t_sample
  let pixel_v = reset - signal
  echo "read $&pixel_v $&output" >> reads.txt
  let k = k + 1
end
echo "chain_done = 1"
.endc
.end
