* midcol chain harness: supplies, sequencer and drivers

* Ramp both supplies from 0 V, no initial conditions anywhere
vdda vdda 0 pwl(0 0 0.5u {vdd})
vlogic vdd_logic 0 pwl(0 0 0.5u {vdd_logic})

* Clock from the bench, a 100 MHz digital oscillator straight into the
* sequencer's logic. Its rising edges fall at 1.25 ns + k x 10 ns, where the
* earlier analog sine clock's threshold crossings, 0.25 ns, met the input
* bridge's 1 ns delay. An analog clock node cost time points on every cycle
* (doc/notes/chain_clock_digital.md), and a pulse source's corners cost more
* (doc/notes/chain_clock_timestep.md).
vosc osc_cntl 0 1
aclk osc_cntl clk clk_osc
.model clk_osc d_osc(cntl_array=[0 2] freq_array=[100e6 100e6] duty_cycle=0.5
+ init_phase=135 rise_delay=1e-12 fall_delay=1e-12)

* Reset from the bench, through 50 Ohm
vrst_n rst_n_src 0 pwl(0 0 1.0u 0 1.002u {vdd_logic})
rrst_n rst_n_src rst_n 50
crst_n rst_n 0 5f
rhold hold_src hold 50
chold hold 0 5f

* Sequencer
xseq clk rst_n hold
+ l_rst l_sel l_ld_en l_shs l_shr l_clamp l_bpgnd l_amp_rst l_cmfb_p1 l_cmfb_p2 l_sample
+ l_cs15 l_cs14 l_cs13 l_cs12 l_cs11 l_cs10 l_cs9 l_cs8 l_cs7 l_cs6 l_cs5 l_cs4 l_cs3 l_cs2 l_cs1 l_cs0
+ l_cb15 l_cb14 l_cb13 l_cb12 l_cb11 l_cb10 l_cb9 l_cb8 l_cb7 l_cb6 l_cb5 l_cb4 l_cb3 l_cb2 l_cb1 l_cb0
+ l_shutter
+ vdd_logic 0 midcol_sequencer

* Drivers of the row, the sample-and-hold and the amplifier
xd_rst l_rst rst_high rst_b vdd_logic vdda 0 midcol_driver
xd_sel l_sel sel_high sel_b vdd_logic vdda 0 midcol_driver
xd_ld l_ld_en ld_en ld_en_b vdd_logic vdda 0 midcol_driver
xd_shs l_shs shs shs_b vdd_logic vdda 0 midcol_driver
xd_shr l_shr shr shr_b vdd_logic vdda 0 midcol_driver
xd_clamp l_clamp clamp clamp_b vdd_logic vdda 0 midcol_driver
xd_bpgnd l_bpgnd bpgnd bpgnd_b vdd_logic vdda 0 midcol_driver
xd_amp l_amp_rst amp_rst amp_rst_b vdd_logic vdda 0 midcol_driver
xd_p1 l_cmfb_p1 cmfb_p1 cmfb_p1_b vdd_logic vdda 0 midcol_driver
xd_p2 l_cmfb_p2 cmfb_p2 cmfb_p2_b vdd_logic vdda 0 midcol_driver
xd_shut l_shutter shutter shut_b vdd_logic vdda 0 midcol_driver

* Sample strobe to the converter at the logic supply
xd_sample l_sample 0 0 vdd_logic vdd_logic sample sky130_fd_sc_hd__buf_2
csample sample 0 5f

* Reset the other 511 rows once before the start, because their followers
* load the column only once their pixel nodes are up
vrst_off rst_off_src 0 pwl(0 0 0.5u {vdd} 0.6u {vdd} 0.605u 0 0.9u 0 0.905u {vdd})
rrst_off rst_off_src rst_off_b 50

* Clamp level and bias currents from the bench
vclamp_src clamp_level 0 pwl(0 0 0.5u {vclamp_v})
rclamp clamp_level vclamp 200
iamp vdda ibias_amp {ibias_amp}
isf ibias_sf 0 {ibias_sf}

