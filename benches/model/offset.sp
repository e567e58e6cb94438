midcol model block run, residual offset of the column processors

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
$COLPROC_INCLUDE

* Draw each core's own mismatch, so that their spread is the column offset
.param MC_MM_SWITCH=1
.option seed=$MISMATCH_SEED

.param tl=6u
.param t1=2.6u
.param t0={tl + t1}
.param vclamp_level=1.1
.param vcol_reset={2.25 + 1.25*(vdd - 3.0)}
.param vcm_amp=1.5
.param ibench=40u

* Park the previous column's buses half a step below this column's dark level
.param vprev={vcol_reset - vclamp_level + 0.035 + 1.22 - 0.45*(vdd - 3.0) - 0.49}

* drive a gate at vdda
.subckt gate_drive in out vdda vss
xp1 mid in vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn1 mid in vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 out mid vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xn2 out mid vss vss sky130_fd_pr__nfet_g5v0d10v5 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends gate_drive

* load one bus side as the core bench does
.subckt bus_load bus amp prev prev_sel_b vcm vdda vss
xprev_p bus prev_sel_b prev vdda sky130_fd_pr__pfet_g5v0d10v5 W=40 L=0.5 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xidle_p bus vdda prev vdda sky130_fd_pr__pfet_g5v0d10v5 W=40 L=0.5 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 mult=14 m=14
xidle_n bus vss prev vss sky130_fd_pr__nfet_g5v0d10v5 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=15 m=15
cwire_near bus vss 14.4f
rwire bus far 214
cwire_far far vss 14.4f
cbottom far vss 30f
xcin amp far sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
rcm amp vcm 1k
.ends bus_load

* one core with its dark column, bias line and bus loads
.subckt dark_core shs shr clamp bpgnd vclamp col_sel col_sel_b crowbar crowbar_b prev_sel_b prev_src vcm vdda vss
vcol col_src vss {vcol_reset}
rcol col_src col 3k
ccol col vss 1.5p
xdut col shs shr clamp bpgnd vclamp col_sel col_sel_b crowbar crowbar_b ibias bus_s bus_r vdda vss midcol_colproc
ibias ibias vss {ibench}
xdiodes ibias ibias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=15 m=15
cline ibias vss 29f
rprev_s prev_src prev_s 1.3k
rprev_r prev_src prev_r 1.3k
xload_s bus_s amp_s prev_s prev_sel_b vcm vdda vss bus_load
xload_r bus_r amp_r prev_r prev_sel_b vcm vdda vss bus_load
.ends dark_core

* supply the bench references
vdda vdda 0 {vdd}
vcm vcm 0 {vcm_amp}
vclampsrc vclamp_src 0 {vclamp_level}
rclamp vclamp_src vclamp 1k
vprevsrc prev_src 0 {vprev}

* time two lines and the slot of the second
vclamp_in clamp_in 0 pwl(0 {vdd} 2.5u {vdd} 2.502u 0 {tl} 0 {tl + 2n} {vdd} {tl + 2.5u} {vdd} {tl + 2.502u} 0)
vshs_in shs_in 0 pwl(0 0 0.2u 0 0.202u {vdd} 1.2u {vdd} 1.202u 0
+ {tl + 0.2u} 0 {tl + 0.202u} {vdd} {tl + 1.2u} {vdd} {tl + 1.202u} 0)
vshr_in shr_in 0 pwl(0 0 1.52u 0 1.522u {vdd} 2.49u {vdd} 2.492u 0
+ {tl + 1.52u} 0 {tl + 1.522u} {vdd} {tl + 2.49u} {vdd} {tl + 2.492u} 0)
vbpgnd_in bpgnd_in 0 pwl(0 0 2.52u 0 2.522u {vdd} {tl - 12n} {vdd} {tl - 10n} 0 {tl + 2.52u} 0 {tl + 2.522u} {vdd})
vprev_in prev_in 0 pwl(0 0 {t1} 0 {t1 + 2n} {vdd} {t1 + 210n} {vdd} {t1 + 212n} 0 {t0} 0 {t0 + 2n} {vdd})
vsel_in sel_in 0 pwl(0 0 {t1 + 10n} 0 {t1 + 12n} {vdd} {t1 + 200n} {vdd} {t1 + 202n} 0
+ {t0 + 10n} 0 {t0 + 12n} {vdd})
vselb_in selb_in 0 pwl(0 {vdd} {t1 + 10n} {vdd} {t1 + 12n} 0 {t1 + 200n} 0 {t1 + 202n} {vdd}
+ {t0 + 10n} {vdd} {t0 + 12n} 0)
vcb_in cb_in 0 pwl(0 0 {t1 + 100n} 0 {t1 + 102n} {vdd} {t1 + 200n} {vdd} {t1 + 202n} 0
+ {t0 + 100n} 0 {t0 + 102n} {vdd})
vcbb_in cbb_in 0 pwl(0 {vdd} {t1 + 100n} {vdd} {t1 + 102n} 0 {t1 + 200n} 0 {t1 + 202n} {vdd}
+ {t0 + 100n} {vdd} {t0 + 102n} 0)
xdrv_clamp clamp_in clamp vdda 0 gate_drive
xdrv_shs shs_in shs vdda 0 gate_drive
xdrv_shr shr_in shr vdda 0 gate_drive
xdrv_bpgnd bpgnd_in bpgnd vdda 0 gate_drive
xdrv_prev prev_in prev_sel_b vdda 0 gate_drive
xdrv_sel sel_in col_sel vdda 0 gate_drive
xdrv_selb selb_in col_sel_b vdda 0 gate_drive
xdrv_cb cb_in crowbar vdda 0 gate_drive
xdrv_cbb cbb_in crowbar_b vdda 0 gate_drive

* cores under test
$CORES

.option reltol=1e-4

.control
set num_threads=1
$SAVES

* The crowbar closes at slot clock 10 and the sample falls at clock 19
let t_before = 8.6u + 99n
let t_sample = 8.6u + 195n
set t_before = "$&t_before"
set t_sample = "$&t_sample"
tran 0.1n 8.82u 0 0.25n

* Take each core's dark transfer at the far end of its bus
$MEASURES
.endc
.end
