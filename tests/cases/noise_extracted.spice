* midcol_colproc, extracted by Magic, cut down for the read-noise tests
.subckt midcol_colproc col shs shr clamp bpgnd vclamp col_sel col_sel_b crowbar crowbar_b ibias_sf bus_s bus_r vdda vss
X0 hold_s xsh_bot_s sky130_fd_pr__cap_mim_m3_1 l=36.5 w=13.5
X1 xsh_bot_s hold_s sky130_fd_pr__cap_mim_m3_1 l=36.5 w=13.5
X2 hold_r crowbar hold_s vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X3 hold_s crowbar hold_r vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X4 vss hold_r xdds_src_r xdds_src_r sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X5 xdds_src_r col_sel_b xdds_mir_r vdda sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X6 bus_r col_sel_b xdds_src_r vdda sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X7 xsh_shs_b shs vdda vdda sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
C0 hold_s xsh_bot_s 2.1f
C1 hold_s vss 5.5f
.ends
