* midcol_chargeamp noise from the reset-phase operating point

* supply and bias
vdda vdda 0 {vdd}
bibias vdda ibias i = {20u * max(0, min(1, (v(vdda) - v(ibias)) / 0.3))}

* column followers on the bus, 100 uA each
vhold_r hold_r 0 dc 1.0 ac 1
vhold_s hold_s 0 1.0
bsf_r vdda bus_r i = {100u * max(0, min(1, (v(vdda) - v(bus_r)) / 0.3))}
bsf_s vdda bus_s i = {100u * max(0, min(1, (v(vdda) - v(bus_s)) / 0.3))}
xsf_r 0 hold_r bus_r bus_r sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=40 nf=4 ad=3.19 as=3.19 pd=22.32 ps=22.32 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 m=1
xsf_s 0 hold_s bus_s bus_s sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=40 nf=4 ad=3.19 as=3.19 pd=22.32 ps=22.32 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 m=1
cbus_r bus_r 0 0.45p
cbus_s bus_s 0 0.45p

* switch drivers, reset phase with the CMFB clocked every 40 ns
* The clock stops after 65 cycles, near 2.6 us, so that the reset state recorded at
* 2.99 us carries no clock feedthrough, as at the sequencer's release
* (doc/notes/chargeamp_transfer_op_extracted.md).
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
rhold_r in_r_hold xdut.in_r 1g noisy=0
rhold_s in_s_hold xdut.in_s 1g noisy=0
vcc_p out_p cc_p dc 0
vcc_n out_n cc_n dc 0
rhold_cp cc_p xdut.cmfb 2g noisy=0
rhold_cn cc_n xdut.cmfb 2g noisy=0

* temperature for kT/C
btemp kelvin 0 v = {temper + 273.15}

.control
set num_threads=1

* settle the reset phase
tran 0.5n 3u
let ocm = (v(out_p) + v(out_n)) / 2
let vcc = ocm - v(xdut.cmfb)
meas tran reset_ocm find ocm at=2.99u
meas tran reset_vcc find vcc at=2.99u
meas tran reset_in_r find v(xdut.in_r) at=2.99u
meas tran reset_in_s find v(xdut.in_s) at=2.99u
meas tran supply find v(vdda) at=2.99u
set supply = $&supply
alter @vp1[pulse] = [ 0 0 0 1n 1n 1n 1 ]
alter @vp2[pulse] = [ $supply $supply 0 1n 1n 1n 1 ]
* Alter takes the measured vectors at full precision: a value substituted as
* text keeps six digits, which the open loop turns into millivolts.
alter vcc_p dc = reset_vcc
alter vcc_n dc = reset_vcc
alter vin_r dc = reset_in_r
alter vin_s dc = reset_in_s

* reset-phase noise at the amplifier inputs
* Noise below 1 MHz is common to the reset release and the sample about 135 ns later, so each integral above 1 MHz is the one that counts.
noise v(xdut.in_r, xdut.in_s) vhold_r dec 20 1meg 10g 1

* switch to transfer with the floating nodes held
alter vrst dc = 0
alter vrst_b dc = $supply
op
let transfer_ocm = (v(out_p) + v(out_n)) / 2
let transfer_diff = v(out_p) - v(out_n)
let ocm_error = transfer_ocm - v(xdut.vref)
set kelvin = $&v(kelvin)
echo "transfer operating point: output common mode $&transfer_ocm V, reference $&v(xdut.vref) V, difference $&transfer_diff V"
let op_ok = abs(ocm_error) lt 0.03 and abs(transfer_diff) lt 0.01 and abs(transfer_ocm - tran1.reset_ocm) lt 0.015
let ocm_error_mv = 1e3 * ocm_error
set op_ok = $&op_ok
set ocm_error_mv = $&ocm_error_mv

* transfer noise at the outputs, from 10 kHz for reference and above 1 MHz
noise v(out_p, out_n) vhold_r dec 20 10k 10g 1
noise v(out_p, out_n) vhold_r dec 20 1meg 10g 1

* remove switches and bench followers from each integral
* Their thermal noise is taken as sampled kT/C instead, since the kit gives a fully-on switch negative noise.
set switches_n = ( mr1 mr2 mr3 mr4 mf1 mf2 mx1 mx3 ms1 ms2 ms3 ms4 ms5 ms6 ms7 ms8 ms9 ms10 ms11 ms12 )
set switches_p = ( mx2 mx4 )
foreach plot noise2 noise4 noise6
  setplot $plot
  let removed = 0
  foreach device $switches_n
    let removed = removed + onoise_total.m.xdut.x{$device}.msky130_fd_pr__nfet_g5v0d10v5 ^ 2
  end
  foreach device $switches_p
    let removed = removed + onoise_total.m.xdut.x{$device}.msky130_fd_pr__pfet_g5v0d10v5 ^ 2
  end
  let removed = removed + onoise_total.m.xsf_r.msky130_fd_pr__pfet_g5v0d10v5 ^ 2
  let removed = removed + onoise_total.m.xsf_s.msky130_fd_pr__pfet_g5v0d10v5 ^ 2
  let amplifier = sqrt(onoise_total ^ 2 - removed)
  let switches = sqrt(removed)
end

* refer the reset-phase input noise to the output
* The noise gain (C_in + C_f + C_p) / C_f is 2.3 with C_in 2.0 pF, C_f 1.6 pF and about 0.1 pF of gate and switch on each input.
let noise_gain = 2.3
let reset_noise_uv = 1e6 * noise_gain * noise2.amplifier
let kt = 1.380649e-23 * $kelvin
let reset_ktc_uv = 1e6 * noise_gain * sqrt(2 * kt / 3.7p)
let transfer_wide_uv = 1e6 * noise4.amplifier
let transfer_noise_uv = 1e6 * noise6.amplifier
let feedback_switch_uv = 1e6 * sqrt(noise6.onoise_total.m.xdut.xmx1.msky130_fd_pr__nfet_g5v0d10v5 ^ 2 + noise6.onoise_total.m.xdut.xmx2.msky130_fd_pr__pfet_g5v0d10v5 ^ 2 + noise6.onoise_total.m.xdut.xmx3.msky130_fd_pr__nfet_g5v0d10v5 ^ 2 + noise6.onoise_total.m.xdut.xmx4.msky130_fd_pr__pfet_g5v0d10v5 ^ 2)
let out_noise_uv = sqrt(transfer_noise_uv ^ 2 + reset_noise_uv ^ 2 + reset_ktc_uv ^ 2)
if $op_ok
  echo "operating point ok"
else
  echo "operating point off, noise reported as 0"
  let out_noise_uv = 0
end
echo "reset_noise_uv = $&reset_noise_uv"
echo "reset_ktc_uv = $&reset_ktc_uv"
echo "transfer_wide_uv = $&transfer_wide_uv"
echo "transfer_noise_uv = $&transfer_noise_uv"
echo "feedback_switch_uv = $&feedback_switch_uv"
echo "out_noise_uv = $&out_noise_uv"
.endc
