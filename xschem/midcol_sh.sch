v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -900 0 0 {name=p1 lab=col}
C {devices/ipin.sym} -400 -860 0 0 {name=p2 lab=shs}
C {devices/ipin.sym} -400 -820 0 0 {name=p3 lab=shr}
C {devices/ipin.sym} -400 -780 0 0 {name=p4 lab=clamp}
C {devices/ipin.sym} -400 -740 0 0 {name=p5 lab=bpgnd}
C {devices/ipin.sym} -400 -700 0 0 {name=p6 lab=vclamp}
C {devices/opin.sym} -400 -660 0 0 {name=p7 lab=hold_s}
C {devices/opin.sym} -400 -620 0 0 {name=p8 lab=hold_r}
C {devices/iopin.sym} -400 -580 0 0 {name=p9 lab=vdda}
C {devices/iopin.sym} -400 -540 0 0 {name=p10 lab=vss}
T {midcol_sh: sample-and-hold of one column} -400 -1250 0 0 0.4 0.4 {}
T {C_S and C_R sample col with their bottom plates on vclamp while clamp is high. After SHR the bottom plates
are switched to vss by bpgnd, so hold_s and hold_r both fall by vclamp and the DDS followers stay saturated.
The sampling gates need complements of shs and shr. They are made here by an inverter at vdda, so the
port list keeps no complement pins. The cell takes no bias current.} -400 -1200 0 0 0.25 0.25 {}
T {C_S and its switches} 0 -780 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -650 0 0 {name=CS1 model=cap_mim_m3_1 W=13.5 L=36.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -680 2 0 {name=l11 sig_type=std_logic lab=hold_s}
C {devices/lab_pin.sym} 0 -620 2 0 {name=l12 sig_type=std_logic lab=bot_s}
T {13.5 x 36.5 um: 1.0 pF unit,
two per hold node for the R S S R stack} 70 -675 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 -650 0 0 {name=CS2 model=cap_mim_m3_1 W=13.5 L=36.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 450 -680 2 0 {name=l13 sig_type=std_logic lab=hold_s}
C {devices/lab_pin.sym} 450 -620 2 0 {name=l14 sig_type=std_logic lab=bot_s}
T {second unit, 2.0 pF in all:
kT/C of 50 uV at 85 C} 520 -675 0 0 0.2 0.2 {}
T {bottom-plate parasitic: from the extracted layout} 970 -675 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -350 0 0 {name=MNsamp_s
W=2
L=0.5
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
C {devices/lab_pin.sym} 20 -380 2 0 {name=l17 sig_type=std_logic lab=col}
C {devices/lab_pin.sym} -20 -350 0 0 {name=l18 sig_type=std_logic lab=shs}
C {devices/lab_pin.sym} 20 -320 2 0 {name=l19 sig_type=std_logic lab=hold_s}
C {devices/lab_pin.sym} 20 -350 2 0 {name=l20 sig_type=std_logic lab=vss}
T {W=2 L=0.5: carries col below 1.6 V at slow_cold,
small, so its channel charge is about 2 fC} 70 -375 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 450 -350 0 0 {name=MPsamp_s
W=2
L=0.5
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
C {devices/lab_pin.sym} 470 -380 2 0 {name=l21 sig_type=std_logic lab=col}
C {devices/lab_pin.sym} 430 -350 0 0 {name=l22 sig_type=std_logic lab=shs_b}
C {devices/lab_pin.sym} 470 -320 2 0 {name=l23 sig_type=std_logic lab=hold_s}
C {devices/lab_pin.sym} 470 -350 2 0 {name=l24 sig_type=std_logic lab=vdda}
T {W=2 L=0.5: carries col above 1.6 V, the pair stays
under 12 kOhm over the column range at slow_cold,
so tau is under 35 ns in a 1 us sample} 520 -375 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -380 0 0 {name=MPinv_s
W=2
L=0.5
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
C {devices/lab_pin.sym} 920 -410 2 0 {name=l25 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 880 -380 0 0 {name=l26 sig_type=std_logic lab=shs}
C {devices/lab_pin.sym} 920 -350 2 0 {name=l27 sig_type=std_logic lab=shs_b}
C {devices/lab_pin.sym} 920 -380 2 0 {name=l28 sig_type=std_logic lab=vdda}
T {W=2 L=0.5: local complement at vdda} 970 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -250 0 0 {name=MNinv_s
W=1
L=0.5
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
C {devices/lab_pin.sym} 920 -280 2 0 {name=l29 sig_type=std_logic lab=shs_b}
C {devices/lab_pin.sym} 880 -250 0 0 {name=l30 sig_type=std_logic lab=shs}
C {devices/lab_pin.sym} 920 -220 2 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 -250 2 0 {name=l32 sig_type=std_logic lab=vss}
T {W=1 L=0.5: drives 5 fF of gate} 970 -275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -50 0 0 {name=MNclamp_s
W=4
L=0.5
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
C {devices/lab_pin.sym} 20 -80 2 0 {name=l33 sig_type=std_logic lab=bot_s}
C {devices/lab_pin.sym} -20 -50 0 0 {name=l34 sig_type=std_logic lab=clamp}
C {devices/lab_pin.sym} 20 -20 2 0 {name=l35 sig_type=std_logic lab=vclamp}
C {devices/lab_pin.sym} 20 -50 2 0 {name=l36 sig_type=std_logic lab=vss}
T {W=4 L=0.5: about 1 kOhm at 1.1 V, slow_cold,
settles the plate in 10 ns} 70 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 450 -50 0 0 {name=MNgnd_s
W=4
L=0.5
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
C {devices/lab_pin.sym} 470 -80 2 0 {name=l37 sig_type=std_logic lab=bot_s}
C {devices/lab_pin.sym} 430 -50 0 0 {name=l38 sig_type=std_logic lab=bpgnd}
C {devices/lab_pin.sym} 470 -20 2 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 470 -50 2 0 {name=l40 sig_type=std_logic lab=vss}
T {W=4 L=0.5: about 0.6 kOhm at 0 V, slow_cold,
the hold nodes shift within 5 ns} 520 -75 0 0 0.2 0.2 {}
T {C_R and its switches} 1400 -780 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -650 0 0 {name=CR1 model=cap_mim_m3_1 W=13.5 L=36.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -680 2 0 {name=l41 sig_type=std_logic lab=hold_r}
C {devices/lab_pin.sym} 1400 -620 2 0 {name=l42 sig_type=std_logic lab=bot_r}
T {13.5 x 36.5 um: 1.0 pF unit,
two per hold node for the R S S R stack} 1470 -675 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1850 -650 0 0 {name=CR2 model=cap_mim_m3_1 W=13.5 L=36.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1850 -680 2 0 {name=l43 sig_type=std_logic lab=hold_r}
C {devices/lab_pin.sym} 1850 -620 2 0 {name=l44 sig_type=std_logic lab=bot_r}
T {second unit, 2.0 pF in all:
kT/C of 50 uV at 85 C} 1920 -675 0 0 0.2 0.2 {}
T {bottom-plate parasitic: from the extracted layout} 2370 -675 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 -350 0 0 {name=MNsamp_r
W=2
L=0.5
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
C {devices/lab_pin.sym} 1420 -380 2 0 {name=l47 sig_type=std_logic lab=col}
C {devices/lab_pin.sym} 1380 -350 0 0 {name=l48 sig_type=std_logic lab=shr}
C {devices/lab_pin.sym} 1420 -320 2 0 {name=l49 sig_type=std_logic lab=hold_r}
C {devices/lab_pin.sym} 1420 -350 2 0 {name=l50 sig_type=std_logic lab=vss}
T {W=2 L=0.5: carries col below 1.6 V at slow_cold,
small, so its channel charge is about 2 fC} 1470 -375 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1850 -350 0 0 {name=MPsamp_r
W=2
L=0.5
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
C {devices/lab_pin.sym} 1870 -380 2 0 {name=l51 sig_type=std_logic lab=col}
C {devices/lab_pin.sym} 1830 -350 0 0 {name=l52 sig_type=std_logic lab=shr_b}
C {devices/lab_pin.sym} 1870 -320 2 0 {name=l53 sig_type=std_logic lab=hold_r}
C {devices/lab_pin.sym} 1870 -350 2 0 {name=l54 sig_type=std_logic lab=vdda}
T {W=2 L=0.5: carries col above 1.6 V, the pair stays
under 12 kOhm over the column range at slow_cold,
so tau is under 35 ns in a 1 us sample} 1920 -375 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2300 -380 0 0 {name=MPinv_r
W=2
L=0.5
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
C {devices/lab_pin.sym} 2320 -410 2 0 {name=l55 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2280 -380 0 0 {name=l56 sig_type=std_logic lab=shr}
C {devices/lab_pin.sym} 2320 -350 2 0 {name=l57 sig_type=std_logic lab=shr_b}
C {devices/lab_pin.sym} 2320 -380 2 0 {name=l58 sig_type=std_logic lab=vdda}
T {W=2 L=0.5: local complement at vdda} 2370 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 -250 0 0 {name=MNinv_r
W=1
L=0.5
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
C {devices/lab_pin.sym} 2320 -280 2 0 {name=l59 sig_type=std_logic lab=shr_b}
C {devices/lab_pin.sym} 2280 -250 0 0 {name=l60 sig_type=std_logic lab=shr}
C {devices/lab_pin.sym} 2320 -220 2 0 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 -250 2 0 {name=l62 sig_type=std_logic lab=vss}
T {W=1 L=0.5: drives 5 fF of gate} 2370 -275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 -50 0 0 {name=MNclamp_r
W=4
L=0.5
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
C {devices/lab_pin.sym} 1420 -80 2 0 {name=l63 sig_type=std_logic lab=bot_r}
C {devices/lab_pin.sym} 1380 -50 0 0 {name=l64 sig_type=std_logic lab=clamp}
C {devices/lab_pin.sym} 1420 -20 2 0 {name=l65 sig_type=std_logic lab=vclamp}
C {devices/lab_pin.sym} 1420 -50 2 0 {name=l66 sig_type=std_logic lab=vss}
T {W=4 L=0.5: about 1 kOhm at 1.1 V, slow_cold,
settles the plate in 10 ns} 1470 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1850 -50 0 0 {name=MNgnd_r
W=4
L=0.5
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
C {devices/lab_pin.sym} 1870 -80 2 0 {name=l67 sig_type=std_logic lab=bot_r}
C {devices/lab_pin.sym} 1830 -50 0 0 {name=l68 sig_type=std_logic lab=bpgnd}
C {devices/lab_pin.sym} 1870 -20 2 0 {name=l69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1870 -50 2 0 {name=l70 sig_type=std_logic lab=vss}
T {W=4 L=0.5: about 0.6 kOhm at 0 V, slow_cold,
the hold nodes shift within 5 ns} 1920 -75 0 0 0.2 0.2 {}
