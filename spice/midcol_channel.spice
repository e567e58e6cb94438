* midcol channel

* Row line across 512 columns, 7.68 mm with 512 pixel gates, in
* eight sections. The channel's own pixels sit at the far end.
.subckt midcol_rowline near far vss
r1 near n1 187.5
c1 n1 vss 375f
r2 n1 n2 375
c2 n2 vss 375f
r3 n2 n3 375
c3 n3 vss 375f
r4 n3 n4 375
c4 n4 vss 375f
r5 n4 n5 375
c5 n5 vss 375f
r6 n5 n6 375
c6 n6 vss 375f
r7 n6 n7 375
c7 n7 vss 375f
r8 n7 far 187.5
c8 far vss 375f
.ends midcol_rowline

* Bus line, 240 um of minimum metal from the columns to the amplifier
.subckt midcol_busline columns amplifier vss
r1 columns middle 50
r2 middle amplifier 50
c1 columns vss 7f
c2 middle vss 15f
c3 amplifier vss 7f
.ends midcol_busline

* Columns that a bench does not read. The bus sees their column-select
* gates, which are off, and the DDS bias line sees their mirror diodes and
* outputs, whose enables are off. Each idle follower carries its trickle
* current, so its source sits near the bus level as in the array. One device
* of each kind with mult=count stands for them all, because their mismatch
* does not matter. Sizes follow midcol_dds, and a unit test compares the two.
.subckt midcol_idle_columns bus_s bus_r ibias_sf vdda vss count=15 hold_drop=1.8

* Hold the idle followers' gates at a dark hold level. The hold nodes of the
* columns not simulated sit 1.15 V (slow_cold) to 1.9 V (fast_hot) after the
* clamp shift, about 1.8 V below VDDA at every corner, and this source stands
* for that stored charge.
vhold vdda hold_dark {hold_drop}

* Mirror, enables, followers and select switches of the idle columns
XMPref ibias_sf ibias_sf vdda vdda sky130_fd_pr__pfet_g5v0d10v5 L=1 W=2 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult={count} m={count}
XMPcs_s mir_s ibias_sf vdda vdda sky130_fd_pr__pfet_g5v0d10v5 L=1 W=88 nf=44
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult={count} m={count}
XMPen_s src_s vdda mir_s vdda sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=16 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult={count} m={count}
XMPsf_s vss hold_dark src_s src_s sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=48 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult={count} m={count}
XMPsel_s bus_s vdda src_s vdda sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=40 nf=2
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult={count} m={count}
XMNsel_s bus_s vss src_s vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=8 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult={count} m={count}
XMPcs_r mir_r ibias_sf vdda vdda sky130_fd_pr__pfet_g5v0d10v5 L=1 W=88 nf=44
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult={count} m={count}
XMPen_r src_r vdda mir_r vdda sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=16 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult={count} m={count}
XMPsf_r vss hold_dark src_r src_r sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=48 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult={count} m={count}
XMPsel_r bus_r vdda src_r vdda sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=40 nf=2
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult={count} m={count}
XMNsel_r bus_r vss src_r vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=8 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult={count} m={count}
XMPtr_s src_s ibias_sf vdda vdda sky130_fd_pr__pfet_g5v0d10v5 L=1 W=1 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult={count} m={count}
XMPtr_r src_r ibias_sf vdda vdda sky130_fd_pr__pfet_g5v0d10v5 L=1 W=1 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult={count} m={count}
.ends midcol_idle_columns

* Sixteen columns and the amplifier
.subckt midcol_channel
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ rst_b sel_b rst_off_b shut_b ld_en ibias_ld shs shr clamp bpgnd vclamp
+ cs0 cs1 cs2 cs3 cs4 cs5 cs6 cs7 cs8 cs9 cs10 cs11 cs12 cs13 cs14 cs15
+ csb0 csb1 csb2 csb3 csb4 csb5 csb6 csb7 csb8 csb9 csb10 csb11 csb12 csb13 csb14 csb15
+ cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 cb9 cb10 cb11 cb12 cb13 cb14 cb15
+ cbb0 cbb1 cbb2 cbb3 cbb4 cbb5 cbb6 cbb7 cbb8 cbb9 cbb10 cbb11 cbb12 cbb13 cbb14 cbb15
+ ibias_sf amp_rst amp_rst_b cmfb_p1 cmfb_p2 ibias_amp out_p out_n vdda vss

* Route the row lines to the far end
xrow_rst rst_b rst_far vss midcol_rowline
xrow_sel sel_b sel_far vss midcol_rowline
xrow_shut shut_b shut_far vss midcol_rowline

* Estimate the control lines along sixteen columns
cld ld_en vss 30f
cshs shs vss 30f
cshr shr vss 30f
cclamp clamp vss 30f
cbpgnd bpgnd vss 30f

* Place the columns
x0 pd0 rst_far sel_far rst_off_b shut_far ld_en ibias_ld shs shr clamp bpgnd vclamp cs0 csb0 cb0 cbb0 ibias_sf bus_s bus_r vdda vss midcol_column
x1 pd1 rst_far sel_far rst_off_b shut_far ld_en ibias_ld shs shr clamp bpgnd vclamp cs1 csb1 cb1 cbb1 ibias_sf bus_s bus_r vdda vss midcol_column
x2 pd2 rst_far sel_far rst_off_b shut_far ld_en ibias_ld shs shr clamp bpgnd vclamp cs2 csb2 cb2 cbb2 ibias_sf bus_s bus_r vdda vss midcol_column
x3 pd3 rst_far sel_far rst_off_b shut_far ld_en ibias_ld shs shr clamp bpgnd vclamp cs3 csb3 cb3 cbb3 ibias_sf bus_s bus_r vdda vss midcol_column
x4 pd4 rst_far sel_far rst_off_b shut_far ld_en ibias_ld shs shr clamp bpgnd vclamp cs4 csb4 cb4 cbb4 ibias_sf bus_s bus_r vdda vss midcol_column
x5 pd5 rst_far sel_far rst_off_b shut_far ld_en ibias_ld shs shr clamp bpgnd vclamp cs5 csb5 cb5 cbb5 ibias_sf bus_s bus_r vdda vss midcol_column
x6 pd6 rst_far sel_far rst_off_b shut_far ld_en ibias_ld shs shr clamp bpgnd vclamp cs6 csb6 cb6 cbb6 ibias_sf bus_s bus_r vdda vss midcol_column
x7 pd7 rst_far sel_far rst_off_b shut_far ld_en ibias_ld shs shr clamp bpgnd vclamp cs7 csb7 cb7 cbb7 ibias_sf bus_s bus_r vdda vss midcol_column
x8 pd8 rst_far sel_far rst_off_b shut_far ld_en ibias_ld shs shr clamp bpgnd vclamp cs8 csb8 cb8 cbb8 ibias_sf bus_s bus_r vdda vss midcol_column
x9 pd9 rst_far sel_far rst_off_b shut_far ld_en ibias_ld shs shr clamp bpgnd vclamp cs9 csb9 cb9 cbb9 ibias_sf bus_s bus_r vdda vss midcol_column
x10 pd10 rst_far sel_far rst_off_b shut_far ld_en ibias_ld shs shr clamp bpgnd vclamp cs10 csb10 cb10 cbb10 ibias_sf bus_s bus_r vdda vss midcol_column
x11 pd11 rst_far sel_far rst_off_b shut_far ld_en ibias_ld shs shr clamp bpgnd vclamp cs11 csb11 cb11 cbb11 ibias_sf bus_s bus_r vdda vss midcol_column
x12 pd12 rst_far sel_far rst_off_b shut_far ld_en ibias_ld shs shr clamp bpgnd vclamp cs12 csb12 cb12 cbb12 ibias_sf bus_s bus_r vdda vss midcol_column
x13 pd13 rst_far sel_far rst_off_b shut_far ld_en ibias_ld shs shr clamp bpgnd vclamp cs13 csb13 cb13 cbb13 ibias_sf bus_s bus_r vdda vss midcol_column
x14 pd14 rst_far sel_far rst_off_b shut_far ld_en ibias_ld shs shr clamp bpgnd vclamp cs14 csb14 cb14 cbb14 ibias_sf bus_s bus_r vdda vss midcol_column
x15 pd15 rst_far sel_far rst_off_b shut_far ld_en ibias_ld shs shr clamp bpgnd vclamp cs15 csb15 cb15 cbb15 ibias_sf bus_s bus_r vdda vss midcol_column

* Carry the bus to the amplifier
xbus_s bus_s amp_s vss midcol_busline
xbus_r bus_r amp_r vss midcol_busline
xamp amp_s amp_r amp_rst amp_rst_b cmfb_p1 cmfb_p2 ibias_amp out_p out_n vdda vss midcol_chargeamp
.ends midcol_channel
