* midcol_chargeamp step response in transfer

* supply and bias
vdda vdda 0 {vdd}
bibias vdda ibias i = {20u * max(0, min(1, (v(vdda) - v(ibias)) / 0.3))}

* column followers on the bus, 100 uA each
vhold_r hold_r 0 1.0
vhold_s hold_s 0 1.0
bsf_r vdda bus_r i = {100u * max(0, min(1, (v(vdda) - v(bus_r)) / 0.3))}
bsf_s vdda bus_s i = {100u * max(0, min(1, (v(vdda) - v(bus_s)) / 0.3))}
xsf_r 0 hold_r bus_r bus_r sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=40 nf=4 ad=3.19 as=3.19 pd=22.32 ps=22.32 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 m=1
xsf_s 0 hold_s bus_s bus_s sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=40 nf=4 ad=3.19 as=3.19 pd=22.32 ps=22.32 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 m=1
cbus_r bus_r 0 0.45p
cbus_s bus_s 0 0.45p

* switch drivers, reset phase with the CMFB clocked every 40 ns
* The clock stops after 65 cycles, near 2.6 us, so that the reset state recorded at
* 2.99 us carries no clock feedthrough, as at the sequencer's release.
vrst rst_drive 0 dc {vdd}
vrst_b rst_b_drive 0 dc 0
vp1 p1_drive 0 pulse(0 {vdd} 10n 1.5n 1.5n 8.5n 40n 65)
vp2 p2_drive 0 pulse(0 {vdd} 30n 1.5n 1.5n 8.5n 40n 65)
rrst rst_drive amp_rst 200
rrst_b rst_b_drive amp_rst_b 200
rp1 p1_drive cmfb_p1 200
rp2 p2_drive cmfb_p2 200

* amplifier and its 2 pF loads
xdut bus_s bus_r amp_rst amp_rst_b cmfb_p1 cmfb_p2 ibias out_p out_n vdda 0 midcol_chargeamp
cload_p out_p 0 2p
cload_n out_n 0 2p

* hold paths for the transfer operating point
* The inputs keep their reset-phase voltages, and the CMFB node keeps the voltage that the reset phase left on Cc.
vin_r in_r_hold 0 dc {0.46 * vdd}
vin_s in_s_hold 0 dc {0.46 * vdd}
rhold_r in_r_hold xdut.in_r 1g
rhold_s in_s_hold xdut.in_s 1g
vcc_p out_p cc_p dc 0
vcc_n out_n cc_n dc 0
rhold_cp cc_p xdut.cmfb 2g
rhold_cn cc_n xdut.cmfb 2g

* differential step at the input gates, in series once the jumpers open
* The step comes after the 3 us reset-phase run ends, so only the transfer run sees it.
vstep_r xdut.gate_r xdut.in_r pwl(0 0 3.5u 0 3.5002u 0.5m)
vstep_s xdut.gate_s xdut.in_s pwl(0 0 3.5u 0 3.5002u -0.5m)

* The sink-gate jumper opens with the others, so this source keeps the CMFB loop closed.
vcm_close xdut.cmfb_gate xdut.cmfb dc 0

.control
set num_threads=1

* open the three jumpers, the deck's only res_generic_po, by their subcircuit's
* series parameter, which reaches them by model on the schematic and the extraction alike
alterparam sky130_fd_pr__res_generic_po r = 1e12
reset
show r : resistance
save vdda out_p out_n xdut.in_r xdut.in_s xdut.cmfb xdut.vref

* settle the reset phase
tran 0.5n 3u
let ocm = (v(out_p) + v(out_n)) / 2
let vcc = ocm - v(xdut.cmfb)
meas tran reset_ocm find ocm at=2.99u
meas tran reset_vcc find vcc at=2.99u
meas tran reset_vref find v(xdut.vref) at=2.99u
meas tran reset_in_r find v(xdut.in_r) at=2.99u
meas tran reset_in_s find v(xdut.in_s) at=2.99u
meas tran supply find v(vdda) at=2.99u
set supply = $&supply

* switch to transfer and hold the floating nodes
alter vrst dc = 0
alter vrst_b dc = $supply
alter @vp1[pulse] = [ 0 0 0 1n 1n 1n 1 ]
alter @vp2[pulse] = [ $supply $supply 0 1n 1n 1n 1 ]
* Alter takes the measured vectors at full precision. A value substituted as text
* keeps six digits, and the amplifier's open-loop gain turns that rounding into
* tens of millivolts at the output once the two sides differ at all.
alter vcc_p dc = reset_vcc
alter vcc_n dc = reset_vcc
alter vin_r dc = reset_in_r
alter vin_s dc = reset_in_s
op
let transfer_ocm = (v(out_p) + v(out_n)) / 2
let transfer_diff = v(out_p) - v(out_n)
let ocm_error = transfer_ocm - v(xdut.vref)
echo "transfer operating point: output common mode $&transfer_ocm V, reference $&v(xdut.vref) V, difference $&transfer_diff V"
let op_ok = abs(ocm_error) lt 0.03 and abs(transfer_diff) lt 0.01 and abs(transfer_ocm - tran1.reset_ocm) lt 0.015
let ocm_error_mv = 1e3 * ocm_error
set op_ok = $&op_ok
set ocm_error_mv = $&ocm_error_mv

* step the loop
tran 0.02n 3.8u 3.4u

* measure the settling of the differential output
let out_diff = v(out_p) - v(out_n)
meas tran out_before find out_diff at=3.499u
meas tran out_after find out_diff at=3.799u
let normalised = (out_diff - out_before) / (out_after - out_before)
meas tran peak max normalised from=3.5u to=3.8u
meas tran t10 when normalised=0.1 rise=1
meas tran t63 when normalised=0.632 rise=1
meas tran t90 when normalised=0.9 rise=1
let step_overshoot_pct = 100 * (peak - 1)
let step_rise_ns = 1e9 * (t90 - t10)
let step_tau_ns = 1e9 * (t63 - 3.5001u)
* print the figures only from a good operating point, so that a bad one leaves them missing
if $op_ok
  echo "operating point ok"
  echo "step_overshoot_pct = $&step_overshoot_pct"
  echo "step_rise_ns = $&step_rise_ns"
  echo "step_tau_ns = $&step_tau_ns"
else
  echo "operating point off, no step figures"
end
.endc
