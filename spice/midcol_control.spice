* midcol sequencer and gate drivers

* Sequencer in Icarus through d_cosim, with logic-level outputs. clk is a
* digital node, from the bench's oscillator. The input bridges' thresholds
* are equal, so a slow input edge never passes through an unknown state that
* Icarus would take as an edge.
.subckt midcol_sequencer clk rst_n hold
+ rst sel ld_en shs shr clamp bpgnd amp_rst cmfb_p1 cmfb_p2 sample
+ cs15 cs14 cs13 cs12 cs11 cs10 cs9 cs8 cs7 cs6 cs5 cs4 cs3 cs2 cs1 cs0
+ cb15 cb14 cb13 cb12 cb11 cb10 cb9 cb8 cb7 cb6 cb5 cb4 cb3 cb2 cb1 cb0
+ shutter vdd_logic vss
ain [rst_n hold] [d_rst_n d_hold] seq_in
.model seq_in adc_bridge in_low={vdd_logic/2} in_high={vdd_logic/2}
aseq [clk d_rst_n d_hold]
+ [d_rst d_sel d_ld_en d_shs d_shr d_clamp d_bpgnd d_amp_rst d_cmfb_p1 d_cmfb_p2 d_sample d_shutter
+ d_cs15 d_cs14 d_cs13 d_cs12 d_cs11 d_cs10 d_cs9 d_cs8 d_cs7 d_cs6 d_cs5 d_cs4 d_cs3 d_cs2 d_cs1 d_cs0
+ d_cb15 d_cb14 d_cb13 d_cb12 d_cb11 d_cb10 d_cb9 d_cb8 d_cb7 d_cb6 d_cb5 d_cb4 d_cb3 d_cb2 d_cb1 d_cb0]
+ seq_logic
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/midcol_seq_cosim.vvp"]
aout [d_rst d_sel d_ld_en d_shs d_shr d_clamp d_bpgnd d_amp_rst d_cmfb_p1 d_cmfb_p2 d_sample d_shutter
+ d_cs15 d_cs14 d_cs13 d_cs12 d_cs11 d_cs10 d_cs9 d_cs8 d_cs7 d_cs6 d_cs5 d_cs4 d_cs3 d_cs2 d_cs1 d_cs0
+ d_cb15 d_cb14 d_cb13 d_cb12 d_cb11 d_cb10 d_cb9 d_cb8 d_cb7 d_cb6 d_cb5 d_cb4 d_cb3 d_cb2 d_cb1 d_cb0]
+ [rst sel ld_en shs shr clamp bpgnd amp_rst cmfb_p1 cmfb_p2 sample shutter
+ cs15 cs14 cs13 cs12 cs11 cs10 cs9 cs8 cs7 cs6 cs5 cs4 cs3 cs2 cs1 cs0
+ cb15 cb14 cb13 cb12 cb11 cb10 cb9 cb8 cb7 cb6 cb5 cb4 cb3 cb2 cb1 cb0]
+ seq_out
.model seq_out dac_bridge out_low=0 out_high={vdd_logic} t_rise=0.5n t_fall=0.5n
.ends midcol_sequencer

* One gate driver: a kit buffer at vdd_logic, then the level shifter
.subckt midcol_driver d out out_b vdd_logic vdda vss
xbuf d vss vss vdd_logic vdd_logic d_buf sky130_fd_sc_hd__buf_2
xshift d_buf out out_b vdd_logic vdda vss midcol_levelshift
.ends midcol_driver
