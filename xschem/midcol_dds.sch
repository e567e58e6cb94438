v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -900 0 0 {name=p1 lab=hold_s}
C {devices/ipin.sym} -400 -860 0 0 {name=p2 lab=hold_r}
C {devices/ipin.sym} -400 -820 0 0 {name=p3 lab=col_sel}
C {devices/ipin.sym} -400 -780 0 0 {name=p4 lab=col_sel_b}
C {devices/ipin.sym} -400 -740 0 0 {name=p5 lab=crowbar}
C {devices/ipin.sym} -400 -700 0 0 {name=p6 lab=crowbar_b}
C {devices/iopin.sym} -400 -660 0 0 {name=p7 lab=ibias_sf}
C {devices/opin.sym} -400 -620 0 0 {name=p8 lab=bus_s}
C {devices/opin.sym} -400 -580 0 0 {name=p9 lab=bus_r}
C {devices/iopin.sym} -400 -540 0 0 {name=p10 lab=vdda}
C {devices/iopin.sym} -400 -500 0 0 {name=p11 lab=vss}
T {midcol_dds: delta double sampling stage of one column} -400 -1300 0 0 0.4 0.4 {}
T {Two PMOS followers buffer hold_s and hold_r onto bus_s and bus_r while col_sel is high. The crowbar then shorts
the hold nodes, each bus moves by half the hold difference, and the followers' offsets cancel.
Bias: ibias_sf wants 2.5 uA per column drawn out of the pin. Sixteen columns share the net, so the channel's
bench current is 40 uA. Each follower then runs at about 100 uA (44 diode fingers, less the effect of the
lower drain voltage). The mirror feeds the followers only while col_sel_b is low,
and half a finger (MPtr) keeps 1.25 uA in each follower at all times.} -400 -1250 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -700 0 0 {name=MPref
W=2
L=1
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
C {devices/lab_pin.sym} 20 -730 2 0 {name=l12 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l13 sig_type=std_logic lab=ibias_sf}
C {devices/lab_pin.sym} 20 -670 2 0 {name=l14 sig_type=std_logic lab=ibias_sf}
C {devices/lab_pin.sym} 20 -700 2 0 {name=l15 sig_type=std_logic lab=vdda}
T {W=2 L=1: one finger of a mirror output,
2.5 uA per column at the same current density} 70 -725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 500 0 0 {name=MNcb
W=8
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
C {devices/lab_pin.sym} 20 470 2 0 {name=l16 sig_type=std_logic lab=hold_r}
C {devices/lab_pin.sym} -20 500 0 0 {name=l17 sig_type=std_logic lab=crowbar}
C {devices/lab_pin.sym} 20 530 2 0 {name=l18 sig_type=std_logic lab=hold_s}
C {devices/lab_pin.sym} 20 500 2 0 {name=l19 sig_type=std_logic lab=vss}
T {W=8 L=0.5: under 1 kOhm over the hold range at
every corner, so the 1 pF halves meet in 1 ns} 70 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 450 500 0 0 {name=MNcbd_s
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
C {devices/lab_pin.sym} 470 470 2 0 {name=l20 sig_type=std_logic lab=hold_s}
C {devices/lab_pin.sym} 430 500 0 0 {name=l21 sig_type=std_logic lab=crowbar_b}
C {devices/lab_pin.sym} 470 530 2 0 {name=l22 sig_type=std_logic lab=hold_s}
C {devices/lab_pin.sym} 470 500 2 0 {name=l23 sig_type=std_logic lab=vss}
T {W=4 L=0.5: half-size dummy, gives back
the crowbar's channel charge on hold_s} 520 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 500 0 0 {name=MNcbd_r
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
C {devices/lab_pin.sym} 920 470 2 0 {name=l24 sig_type=std_logic lab=hold_r}
C {devices/lab_pin.sym} 880 500 0 0 {name=l25 sig_type=std_logic lab=crowbar_b}
C {devices/lab_pin.sym} 920 530 2 0 {name=l26 sig_type=std_logic lab=hold_r}
C {devices/lab_pin.sym} 920 500 2 0 {name=l27 sig_type=std_logic lab=vss}
T {W=4 L=0.5: matching dummy on hold_r} 970 475 0 0 0.2 0.2 {}
T {Follower S} 0 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -400 0 0 {name=MPcs_s
W=88
L=1
nf=44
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
C {devices/lab_pin.sym} 20 -430 2 0 {name=l28 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l29 sig_type=std_logic lab=ibias_sf}
C {devices/lab_pin.sym} 20 -370 2 0 {name=l30 sig_type=std_logic lab=mir_s}
C {devices/lab_pin.sym} 20 -400 2 0 {name=l31 sig_type=std_logic lab=vdda}
T {W=88 L=1 nf=44: 44 diode fingers, 100 uA with
0.5 V across it, L=1 keeps the follower gain up} 70 -425 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -200 0 0 {name=MPen_s
W=16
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
C {devices/lab_pin.sym} 20 -230 2 0 {name=l32 sig_type=std_logic lab=mir_s}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l33 sig_type=std_logic lab=col_sel_b}
C {devices/lab_pin.sym} 20 -170 2 0 {name=l34 sig_type=std_logic lab=src_s}
C {devices/lab_pin.sym} 20 -200 2 0 {name=l35 sig_type=std_logic lab=vdda}
T {W=16 L=0.5: 60 mV at 100 uA,
current flows only while selected} 70 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MPsf_s
W=48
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
C {devices/lab_pin.sym} 20 -30 2 0 {name=l36 sig_type=std_logic lab=src_s}
C {devices/lab_pin.sym} -20 0 0 0 {name=l37 sig_type=std_logic lab=hold_s}
C {devices/lab_pin.sym} 20 30 2 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 2 0 {name=l39 sig_type=std_logic lab=src_s}
T {W=48 L=0.5: |Vgs| 1.22 V at 100 uA, slow_cold,
gm 1.08 mS for the bus pole, n-well on its source} 70 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 450 -200 0 0 {name=MPsel_s
W=40
L=0.5
nf=2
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
C {devices/lab_pin.sym} 470 -230 2 0 {name=l40 sig_type=std_logic lab=src_s}
C {devices/lab_pin.sym} 430 -200 0 0 {name=l41 sig_type=std_logic lab=col_sel_b}
C {devices/lab_pin.sym} 470 -170 2 0 {name=l42 sig_type=std_logic lab=bus_s}
C {devices/lab_pin.sym} 470 -200 2 0 {name=l43 sig_type=std_logic lab=vdda}
T {W=40 L=0.5 nf=2: with the NMOS, under 0.9 kOhm over
the bus range at slow_cold, the shared drain is on the bus} 520 -225 0 0 0.2 0.2 {}
T {follower n-well to substrate: from the extracted layout} 70 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 450 0 0 0 {name=MNsel_s
W=8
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
C {devices/lab_pin.sym} 470 -30 2 0 {name=l46 sig_type=std_logic lab=bus_s}
C {devices/lab_pin.sym} 430 0 0 0 {name=l47 sig_type=std_logic lab=col_sel}
C {devices/lab_pin.sym} 470 30 2 0 {name=l48 sig_type=std_logic lab=src_s}
C {devices/lab_pin.sym} 470 0 2 0 {name=l49 sig_type=std_logic lab=vss}
T {W=8 L=0.5: carries the bus below
1.6 V at slow_cold} 520 -25 0 0 0.2 0.2 {}
T {Follower R} 1400 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -400 0 0 {name=MPcs_r
W=88
L=1
nf=44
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
C {devices/lab_pin.sym} 1420 -430 2 0 {name=l50 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l51 sig_type=std_logic lab=ibias_sf}
C {devices/lab_pin.sym} 1420 -370 2 0 {name=l52 sig_type=std_logic lab=mir_r}
C {devices/lab_pin.sym} 1420 -400 2 0 {name=l53 sig_type=std_logic lab=vdda}
T {W=88 L=1 nf=44: 44 diode fingers, 100 uA with
0.5 V across it, L=1 keeps the follower gain up} 1470 -425 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -200 0 0 {name=MPen_r
W=16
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
C {devices/lab_pin.sym} 1420 -230 2 0 {name=l54 sig_type=std_logic lab=mir_r}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l55 sig_type=std_logic lab=col_sel_b}
C {devices/lab_pin.sym} 1420 -170 2 0 {name=l56 sig_type=std_logic lab=src_r}
C {devices/lab_pin.sym} 1420 -200 2 0 {name=l57 sig_type=std_logic lab=vdda}
T {W=16 L=0.5: 60 mV at 100 uA,
current flows only while selected} 1470 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 0 0 0 {name=MPsf_r
W=48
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
C {devices/lab_pin.sym} 1420 -30 2 0 {name=l58 sig_type=std_logic lab=src_r}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l59 sig_type=std_logic lab=hold_r}
C {devices/lab_pin.sym} 1420 30 2 0 {name=l60 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 0 2 0 {name=l61 sig_type=std_logic lab=src_r}
T {W=48 L=0.5: |Vgs| 1.22 V at 100 uA, slow_cold,
gm 1.08 mS for the bus pole, n-well on its source} 1470 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1850 -200 0 0 {name=MPsel_r
W=40
L=0.5
nf=2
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
C {devices/lab_pin.sym} 1870 -230 2 0 {name=l62 sig_type=std_logic lab=src_r}
C {devices/lab_pin.sym} 1830 -200 0 0 {name=l63 sig_type=std_logic lab=col_sel_b}
C {devices/lab_pin.sym} 1870 -170 2 0 {name=l64 sig_type=std_logic lab=bus_r}
C {devices/lab_pin.sym} 1870 -200 2 0 {name=l65 sig_type=std_logic lab=vdda}
T {W=40 L=0.5 nf=2: with the NMOS, under 0.9 kOhm over
the bus range at slow_cold, the shared drain is on the bus} 1920 -225 0 0 0.2 0.2 {}
T {follower n-well to substrate: from the extracted layout} 1470 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1850 0 0 0 {name=MNsel_r
W=8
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
C {devices/lab_pin.sym} 1870 -30 2 0 {name=l68 sig_type=std_logic lab=bus_r}
C {devices/lab_pin.sym} 1830 0 0 0 {name=l69 sig_type=std_logic lab=col_sel}
C {devices/lab_pin.sym} 1870 30 2 0 {name=l70 sig_type=std_logic lab=src_r}
C {devices/lab_pin.sym} 1870 0 2 0 {name=l71 sig_type=std_logic lab=vss}
T {W=8 L=0.5: carries the bus below
1.6 V at slow_cold} 1920 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 -700 0 0 {name=MPtr_s
W=1
L=1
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
C {devices/lab_pin.sym} 2220 -730 2 0 {name=l72 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2180 -700 0 0 {name=l73 sig_type=std_logic lab=ibias_sf}
C {devices/lab_pin.sym} 2220 -670 2 0 {name=l74 sig_type=std_logic lab=src_s}
C {devices/lab_pin.sym} 2220 -700 2 0 {name=l75 sig_type=std_logic lab=vdda}
T {W=1 L=1: half a mirror finger, 1.25 uA that keeps the
follower on while the column is not selected. Without it
the source floats below the gate, anywhere from 1.0 to 1.4 V,
and each follower draws a different gate charge from its hold
node when it turns on (up to 6 mV of dark offset, fpn bench)} 2270 -725 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 -400 0 0 {name=MPtr_r
W=1
L=1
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
C {devices/lab_pin.sym} 2220 -430 2 0 {name=l76 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2180 -400 0 0 {name=l77 sig_type=std_logic lab=ibias_sf}
C {devices/lab_pin.sym} 2220 -370 2 0 {name=l78 sig_type=std_logic lab=src_r}
C {devices/lab_pin.sym} 2220 -400 2 0 {name=l79 sig_type=std_logic lab=vdda}
T {W=1 L=1: half a mirror finger, 1.25 uA that keeps the
follower on while the column is not selected. Without it
the source floats below the gate, anywhere from 1.0 to 1.4 V,
and each follower draws a different gate charge from its hold
node when it turns on (up to 6 mV of dark offset, fpn bench)} 2270 -425 0 0 0.2 0.2 {}
