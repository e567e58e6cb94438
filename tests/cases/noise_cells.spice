* Cells for the read-noise tests, with the schematic's device names
.subckt midcol_sh col shs shr clamp bpgnd vclamp hold_s hold_r vdda vss
xmnsamp_s col shs hold_s vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2
xmngnd_r bot_r bpgnd vss vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=4
xcs1 hold_s bot_s sky130_fd_pr__cap_mim_m3_1 w=13.5 l=36.5
xcs2 hold_s bot_s sky130_fd_pr__cap_mim_m3_1 w=13.5 l=36.5
.ends
.subckt midcol_dds hold_s hold_r col_sel col_sel_b crowbar crowbar_b ibias_sf bus_s bus_r vdda vss
xmncb hold_r crowbar hold_s vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=8
xmpsf_r vss hold_r src_r src_r sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=48
xmpcs_r mir_r ibias_sf vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=1 w=88 nf=44
xmpen_r src_r col_sel_b mir_r vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=16
xmpsel_r bus_r col_sel_b src_r vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=40 nf=2
xmnsel_r bus_r col_sel src_r vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=8
.ends
.subckt midcol_colproc col shs shr clamp bpgnd vclamp col_sel col_sel_b crowbar crowbar_b ibias_sf bus_s bus_r vdda vss
xsh col shs shr clamp bpgnd vclamp hold_s hold_r vdda vss midcol_sh
xdds hold_s hold_r col_sel col_sel_b crowbar crowbar_b ibias_sf bus_s bus_r vdda vss midcol_dds
.ends
.subckt midcol_pixel pd rst_b sel_b col vdda vss
xmsf drain pd col vss sky130_fd_pr__nfet_05v0_nvt l=0.9 w=7.2
.ends
.subckt midcol_column pd rst_b sel_b col_sel ibias_sf bus_s bus_r vdda vss
xpixel pd rst_b sel_b col vdda vss midcol_pixel
xproc col shs shr clamp bpgnd vclamp col_sel col_sel_b crowbar crowbar_b ibias_sf bus_s bus_r vdda vss midcol_colproc
.ends
.subckt midcol_chargeamp bus_s bus_r amp_rst amp_rst_b cmfb_p1 cmfb_p2 ibias out_p out_n vdda vss
xm1 fold_p gate_r tail vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=80 nf=8
xmr1 out_p amp_rst in_r vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=10
xmx1 out_p xfer fb_p vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=20
xmx2 fb_p xfer_b out_p vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=40
xcf1 in_r fb_p sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcf2 in_r fb_p sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
.ends
