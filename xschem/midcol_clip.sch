v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 60 -1000 0 0 {name=p1 lab=col}
C {devices/ipin.sym} 60 -970 0 0 {name=p2 lab=vclamp}
C {devices/ipin.sym} 60 -940 0 0 {name=p3 lab=shr}
C {devices/ipin.sym} 60 -910 0 0 {name=p4 lab=rst_b}
C {devices/iopin.sym} 60 -880 0 0 {name=p5 lab=ibias}
C {devices/iopin.sym} 60 -850 0 0 {name=p6 lab=vdda}
C {devices/iopin.sym} 60 -820 0 0 {name=p7 lab=vss}
T {Column clip and reset-sample clamp} 40 -1240 0 0 0.4 0.4 {}
T {MCLIP is a follower from vg onto the column. It takes over the load's 16 uA when a pixel is driven far past full scale,
so the column never falls below about vclamp + 0.11 V and no hold node goes below 0 V after the bottom plates reach ground.
vg is made by MREP, a replica of MCLIP at a higher current density, whose source sits on vclamp. The knee therefore
follows vclamp, the NMOS threshold and the body effect, and not the supply. MRC and MRS take the replica's 1 uA back out
of that node, so the clamp line carries only the mismatch of two mirror units.
MSUN keeps the column from drooping more than about 0.2 to 0.26 V below its reset level during SHR, when a star shines
through the reset sample. While rst_b is low MAZ ties MSUN as a diode on the 2 uA of MSC and MSS, with CC between its gate
and the column, which sits at its reset level. During SHR MEN puts the drain on the column, where MSUN's current and the
sink cancel. A droop pulls the gate down through CC, and MSUN sources the load current once the droop reaches the set amount.
Every bias is a copy of the column load's 1 uA reference unit (W=6 L=2 on W=2 L=4 at ibias), so the cell adds 4 uA a column.
rst_b is the selected row's reset line of midcol_column. In the array the clamp takes its own copy of the row reset.} 40 -1200 0 0 0.2 0.2 {}
T {Column clip} 40 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -680 0 0 {name=MCLIP
L=1
W=40
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -710 0 1 {name=l1 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 280 -680 0 0 {name=l2 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 320 -650 0 1 {name=l3 sig_type=std_logic lab=col}
C {devices/lab_pin.sym} 320 -680 0 1 {name=l4 sig_type=std_logic lab=vss}
T {W=40 L=1 nf=4: near weak inversion at 16 uA, so its current falls tenfold every 0.08 V (slow_cold) to 0.11 V (fast_hot) above the knee} 360 -700 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -560 0 0 {name=MREP
L=1.6
W=0.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -590 0 1 {name=l5 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 280 -560 0 0 {name=l6 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 320 -530 0 1 {name=l7 sig_type=std_logic lab=vclamp}
C {devices/lab_pin.sym} 320 -560 0 1 {name=l8 sig_type=std_logic lab=vss}
T {W=0.8 L=1.6: replica at 1 uA, narrower and longer than MCLIP so that the knee sits 0.11 to 0.12 V above vclamp, clear of the 0.1 V dip that the crowbar edge puts on a hold node} 360 -580 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -440 0 0 {name=MPM
L=2
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l9 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 280 -440 0 0 {name=l10 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 320 -410 0 1 {name=l11 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 320 -440 0 1 {name=l12 sig_type=std_logic lab=vdda}
T {W=2 L=2: feeds the replica 1 uA, saturated with vg near 2.4 V at 3.0 V} 360 -460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -320 0 0 {name=MPD
L=2
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -350 0 1 {name=l13 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 280 -320 0 0 {name=l14 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 320 -290 0 1 {name=l15 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 320 -320 0 1 {name=l16 sig_type=std_logic lab=vdda}
T {W=2 L=2: diode of the mirror} 360 -340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -200 0 0 {name=MUC
L=2
W=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l17 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l18 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l19 sig_type=std_logic lab=unit_a}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l20 sig_type=std_logic lab=vss}
T {W=6 L=2: cascode of one load unit, 1 uA from ibias} 360 -220 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -80 0 0 {name=MUS
L=4
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -110 0 1 {name=l21 sig_type=std_logic lab=unit_a}
C {devices/lab_pin.sym} 280 -80 0 0 {name=l22 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 320 -50 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -80 0 1 {name=l24 sig_type=std_logic lab=vss}
T {W=2 L=4: sink of one load unit} 360 -100 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 -200 0 0 {name=MRC
L=2
W=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -230 0 1 {name=l25 sig_type=std_logic lab=vclamp}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=l26 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1320 -170 0 1 {name=l27 sig_type=std_logic lab=rep_a}
C {devices/lab_pin.sym} 1320 -200 0 1 {name=l28 sig_type=std_logic lab=vss}
T {W=6 L=2: takes the replica current back out of vclamp} 1360 -220 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 -80 0 0 {name=MRS
L=4
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -110 0 1 {name=l29 sig_type=std_logic lab=rep_a}
C {devices/lab_pin.sym} 1280 -80 0 0 {name=l30 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1320 -50 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 -80 0 1 {name=l32 sig_type=std_logic lab=vss}
T {W=2 L=4: sink of that unit} 1360 -100 0 0 0.15 0.15 {}
T {Reset-sample clamp} 2300 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2500 -680 0 0 {name=MSUN
L=1
W=40
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2520 -710 0 1 {name=l33 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2480 -680 0 0 {name=l34 sig_type=std_logic lab=sun_g}
C {devices/lab_pin.sym} 2520 -650 0 1 {name=l35 sig_type=std_logic lab=sun_d}
C {devices/lab_pin.sym} 2520 -680 0 1 {name=l36 sig_type=std_logic lab=vdda}
T {W=40 L=1 nf=4: near weak inversion at 2 uA, sources 18 uA once its gate falls about 0.17 V} 2560 -700 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2500 -560 0 0 {name=MAZ
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2520 -590 0 1 {name=l37 sig_type=std_logic lab=sun_g}
C {devices/lab_pin.sym} 2480 -560 0 0 {name=l38 sig_type=std_logic lab=rst_b}
C {devices/lab_pin.sym} 2520 -530 0 1 {name=l39 sig_type=std_logic lab=sun_d}
C {devices/lab_pin.sym} 2520 -560 0 1 {name=l40 sig_type=std_logic lab=vdda}
T {W=0.42 L=0.5: diode switch while rst_b is low, smallest so that its charge on sun_g stays small} 2560 -580 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2500 -440 0 0 {name=MEN
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2520 -470 0 1 {name=l41 sig_type=std_logic lab=sun_d}
C {devices/lab_pin.sym} 2480 -440 0 0 {name=l42 sig_type=std_logic lab=shr_b}
C {devices/lab_pin.sym} 2520 -410 0 1 {name=l43 sig_type=std_logic lab=col}
C {devices/lab_pin.sym} 2520 -440 0 1 {name=l44 sig_type=std_logic lab=vdda}
T {W=2 L=0.5: drain onto the column during SHR, which sits near 2.3 V or above, about 5 kOhm at slow_cold} 2560 -460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2500 -320 0 0 {name=MINVP
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2520 -350 0 1 {name=l45 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2480 -320 0 0 {name=l46 sig_type=std_logic lab=shr}
C {devices/lab_pin.sym} 2520 -290 0 1 {name=l47 sig_type=std_logic lab=shr_b}
C {devices/lab_pin.sym} 2520 -320 0 1 {name=l48 sig_type=std_logic lab=vdda}
T {W=1 L=0.5: local complement of shr} 2560 -340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 -200 0 0 {name=MINVN
L=0.5
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2520 -230 0 1 {name=l49 sig_type=std_logic lab=shr_b}
C {devices/lab_pin.sym} 2480 -200 0 0 {name=l50 sig_type=std_logic lab=shr}
C {devices/lab_pin.sym} 2520 -170 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2520 -200 0 1 {name=l52 sig_type=std_logic lab=vss}
T {W=0.5 L=0.5: drives one small gate} 2560 -220 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3500 -200 0 0 {name=MSC
L=2
W=6
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 3520 -230 0 1 {name=l53 sig_type=std_logic lab=sun_d}
C {devices/lab_pin.sym} 3480 -200 0 0 {name=l54 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 3520 -170 0 1 {name=l55 sig_type=std_logic lab=sun_a}
C {devices/lab_pin.sym} 3520 -200 0 1 {name=l56 sig_type=std_logic lab=vss}
T {W=6 L=2 x2: cascode of two load units, 2 uA, so that the diode settles within the 0.3 us reset} 3560 -220 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3500 -80 0 0 {name=MSS
L=4
W=2
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 3520 -110 0 1 {name=l57 sig_type=std_logic lab=sun_a}
C {devices/lab_pin.sym} 3480 -80 0 0 {name=l58 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 3520 -50 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3520 -80 0 1 {name=l60 sig_type=std_logic lab=vss}
T {W=2 L=4 x2: sink of two load units} 3560 -100 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 -560 0 0 {name=CC model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3500 -590 0 1 {name=l61 sig_type=std_logic lab=sun_g}
C {devices/lab_pin.sym} 3500 -530 0 1 {name=l62 sig_type=std_logic lab=col}
T {CC, 10 x 10 um: about 0.2 pF, so about 0.85 of a column droop reaches sun_g. Bottom plate on the column} 3560 -580 0 0 0.15 0.15 {}
