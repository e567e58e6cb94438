midcol dark read of one column

.include $ROOT/spice/midcol_control.spice
.include $ROOT/spice/midcol_colproc.spice
.include $ROOT/spice/midcol_column.spice
.include $ROOT/spice/midcol_channel.spice

.param vclamp_v=1.1 ibias_amp=20u ibias_sf=40u

vhold hold_src 0 0
.include $ROOT/benches/chain.inc

* Drivers of column 0
xd_cs0 l_cs0 cs0 csb0 vdd_logic vdda 0 midcol_driver
xd_cb0 l_cb0 cb0 cbb0 vdd_logic vdda 0 midcol_driver

* One dark column and fifteen more as bus load
ild vdda ibias_ld 1u
x0 pd0 rst_far sel_far rst_off_b shut_far ld_en ibias_ld shs shr clamp bpgnd vclamp cs0 csb0 cb0 cbb0 ibias_sf bus_s bus_r vdda 0 midcol_column
xidle bus_s bus_r ibias_sf vdda 0 midcol_idle_columns count=15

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
* Integrate with Gear's second-order method. The trapezoidal rule leaves a
* numerical error on each floating pixel node that differs from sample to
* sample by about 0.3 mV at slow_cold, as large as the mismatch that this
* deck measures (doc/notes/chain_timestep_collapse.md).
option method=gear
save pd0 out_p out_n shs shr sample vdda
* Cap the step at 0.976 ns, a length that the 0.25 ns grid of the sequencer's
* edges does not divide. With a 1 ns or 0.5 ns cap the solver coasts along that
* grid and can land about a tenth of a picosecond short of an edge; the forced
* step that follows does not converge, and the run stops with 'Timestep too small'. From
* any edge, twenty capped steps stay at least 10 ps from every later edge
* (doc/notes/chain_timestep_collapse.md).
tran 0.2n 5.85u 0 0.976n
rusage all > rusage.txt

* Take the dark output at the falling edge of sample in slot 0 of line 1
let vout = v(out_p) - v(out_n)
meas tran t_sample when v(sample)=0.8 fall=1 td=2.9u
meas tran out_dark find vout at=$&t_sample
let dark_mv = 1e3*out_dark

* Take the pixel node at the opening of SHS and SHR
let half = v(vdda)[length(v(vdda))-1]/2
meas tran t_shs when v(shs)=$&half fall=1 td=2.9u
meas tran t_shr when v(shr)=$&half fall=1 td=2.9u
meas tran pd_signal find v(pd0) at=$&t_shs
meas tran pd_reset find v(pd0) at=$&t_shr
let pixel_mv = 1e3*(pd_reset - pd_signal)
echo "pixel_mv = $&pixel_mv"
echo "dark_mv = $&dark_mv"
.endc
.end
