* midcol column

.subckt midcol_column pd rst_b sel_b rst_off_b shut_b ld_en ibias_ld shs shr clamp bpgnd vclamp col_sel col_sel_b
+ crowbar crowbar_b ibias_sf bus_s bus_r vdda vss

* Estimate the column line. It is met2, 7.68 mm long and 0.32 um wide, so 3.0 kOhm at the typical
* sheet resistance, and it tracks the corner through the kit's rm2 and tol_m2.
.param line_um=7680 line_w=0.32 line_ff_per_um=0.12
.param line_sections=8
.param section_r={rm2*line_um/(line_w+tol_m2*1e6)/line_sections}
.param section_c={line_ff_per_um*1e-15*line_um/line_sections}

* Place the selected row at the far end
xpixel pd rst_b sel_b col_top vdda vss midcol_pixel

* Place one waiting row, unselected, whose reset is the shutter strobe
xwait pd_wait shut_b vdda line4 vdda vss midcol_pixel

* Build the line in eight sections
rline1 col_top line1 {section_r}
rline2 line1 line2 {section_r}
rline3 line2 line3 {section_r}
rline4 line3 line4 {section_r}
rline5 line4 line5 {section_r}
rline6 line5 line6 {section_r}
rline7 line6 line7 {section_r}
rline8 line7 col {section_r}
cline0 col_top vss {section_c/2}
cline1 line1 vss {section_c}
cline2 line2 vss {section_c}
cline3 line3 vss {section_c}
cline4 line4 vss {section_c}
cline5 line5 vss {section_c}
cline6 line6 vss {section_c}
cline7 line7 vss {section_c}
cline8 col vss {section_c/2}

* Lump the other 510 unselected rows at the middle of the line, sized as in midcol_pixel. Their
* followers' channels are on and their drains float, so the column also sees each drain junction
* and each gate in series with its floating pixel node, about 8 pF in all with the line.
* The reset devices and photodiodes are kept so that this node moves with the column as in the
* array. Their reset line rst_off_b must be pulsed once after power-up, because leakage alone
* would set the node anywhere from 0 V to VDDA and hide the load.
XMSF_OFF drain_off pd_off line4 vss sky130_fd_pr__nfet_05v0_nvt L=0.9 W=7.2 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=510 m=510
XMSEL_OFF drain_off vdda vdda vdda sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=510 m=510
XMRST_OFF pd_off rst_off_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.42 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=510 m=510
XDPD_OFF vss pd_off sky130_fd_pr__diode_pw2nd_05v5 area={510*16.81} perim={510*16.4}

* Load and process the column at its bottom
xload col ld_en ibias_ld vdda vss midcol_colload

* Clip the column above vclamp, and hold it near its reset level during SHR
xclip col vclamp shr rst_b ibias_ld vdda vss midcol_clip
xproc col shs shr clamp bpgnd vclamp col_sel col_sel_b crowbar crowbar_b ibias_sf bus_s bus_r vdda vss
+ midcol_colproc

.ends midcol_column
