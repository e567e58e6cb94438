level shifter delay from the logic input to the far end of a full row line

* supplies
vdda vdda 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}

* logic input through a kit buffer
vin in_src 0 pwl(0 0 20n 0 20.2n {vdd_logic} 80n {vdd_logic} 80.2n 0)
xbuf in_src 0 0 vdd_logic vdd_logic in sky130_fd_sc_hd__buf_2

xdut in out out_b vdd_logic vdda 0 midcol_levelshift

* row lines, 3 kOhm and 3 pF in eight sections
.subckt rowline near far
r1 near n1 187.5
c1 n1 0 375f
r2 n1 n2 375
c2 n2 0 375f
r3 n2 n3 375
c3 n3 0 375f
r4 n3 n4 375
c4 n4 0 375f
r5 n4 n5 375
c5 n5 0 375f
r6 n5 n6 375
c6 n6 0 375f
r7 n6 n7 375
c7 n7 0 375f
r8 n7 far 187.5
c8 far 0 375f
.ends
xline out far rowline
xline_b out_b far_b rowline

.control
set num_threads=1
save in far far_b vdda vdd_logic
tran 10p 140n

* cross half of each supply at the input and at both far ends
let half_logic = v(vdd_logic)[0]/2
let half = v(vdda)[0]/2
meas tran t_in_rise when v(in)=$&half_logic rise=1
meas tran t_in_fall when v(in)=$&half_logic fall=1
meas tran t_far_rise when v(far)=$&half rise=1
meas tran t_far_fall when v(far)=$&half fall=1
meas tran t_farb_fall when v(far_b)=$&half fall=1
meas tran t_farb_rise when v(far_b)=$&half rise=1

* take the slowest of the four edges
let far_rise_ns = (t_far_rise - t_in_rise)*1e9
let far_fall_ns = (t_far_fall - t_in_fall)*1e9
let farb_fall_ns = (t_farb_fall - t_in_rise)*1e9
let farb_rise_ns = (t_farb_rise - t_in_fall)*1e9
let line_delay_ns = max(max(far_rise_ns, far_fall_ns), max(farb_fall_ns, farb_rise_ns))
echo "far_rise_ns = $&far_rise_ns"
echo "far_fall_ns = $&far_fall_ns"
echo "farb_rise_ns = $&farb_rise_ns"
echo "farb_fall_ns = $&farb_fall_ns"
echo "line_delay_ns = $&line_delay_ns"
.endc
.end
