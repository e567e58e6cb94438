midcol power of the channel

.include $ROOT/spice/midcol_control.spice
.include $ROOT/spice/midcol_colproc.spice
.include $ROOT/spice/midcol_column.spice
.include $ROOT/spice/midcol_channel.spice

.param vclamp_v=1.1 ibias_amp=20u ibias_sf=40u
.param iph_max=20n half_scale=0.5

vhold hold_src 0 0

* The harness has its own bus and amplifier, which the channel below
* replaces, so the harness is written out here without them.
.include $ROOT/benches/chain_drivers.inc

* Drivers of all sixteen columns
xd_cs0 l_cs0 cs0 csb0 vdd_logic vdda 0 midcol_driver
xd_cb0 l_cb0 cb0 cbb0 vdd_logic vdda 0 midcol_driver
xd_cs1 l_cs1 cs1 csb1 vdd_logic vdda 0 midcol_driver
xd_cb1 l_cb1 cb1 cbb1 vdd_logic vdda 0 midcol_driver
xd_cs2 l_cs2 cs2 csb2 vdd_logic vdda 0 midcol_driver
xd_cb2 l_cb2 cb2 cbb2 vdd_logic vdda 0 midcol_driver
xd_cs3 l_cs3 cs3 csb3 vdd_logic vdda 0 midcol_driver
xd_cb3 l_cb3 cb3 cbb3 vdd_logic vdda 0 midcol_driver
xd_cs4 l_cs4 cs4 csb4 vdd_logic vdda 0 midcol_driver
xd_cb4 l_cb4 cb4 cbb4 vdd_logic vdda 0 midcol_driver
xd_cs5 l_cs5 cs5 csb5 vdd_logic vdda 0 midcol_driver
xd_cb5 l_cb5 cb5 cbb5 vdd_logic vdda 0 midcol_driver
xd_cs6 l_cs6 cs6 csb6 vdd_logic vdda 0 midcol_driver
xd_cb6 l_cb6 cb6 cbb6 vdd_logic vdda 0 midcol_driver
xd_cs7 l_cs7 cs7 csb7 vdd_logic vdda 0 midcol_driver
xd_cb7 l_cb7 cb7 cbb7 vdd_logic vdda 0 midcol_driver
xd_cs8 l_cs8 cs8 csb8 vdd_logic vdda 0 midcol_driver
xd_cb8 l_cb8 cb8 cbb8 vdd_logic vdda 0 midcol_driver
xd_cs9 l_cs9 cs9 csb9 vdd_logic vdda 0 midcol_driver
xd_cb9 l_cb9 cb9 cbb9 vdd_logic vdda 0 midcol_driver
xd_cs10 l_cs10 cs10 csb10 vdd_logic vdda 0 midcol_driver
xd_cb10 l_cb10 cb10 cbb10 vdd_logic vdda 0 midcol_driver
xd_cs11 l_cs11 cs11 csb11 vdd_logic vdda 0 midcol_driver
xd_cb11 l_cb11 cb11 cbb11 vdd_logic vdda 0 midcol_driver
xd_cs12 l_cs12 cs12 csb12 vdd_logic vdda 0 midcol_driver
xd_cb12 l_cb12 cb12 cbb12 vdd_logic vdda 0 midcol_driver
xd_cs13 l_cs13 cs13 csb13 vdd_logic vdda 0 midcol_driver
xd_cb13 l_cb13 cb13 cbb13 vdd_logic vdda 0 midcol_driver
xd_cs14 l_cs14 cs14 csb14 vdd_logic vdda 0 midcol_driver
xd_cb14 l_cb14 cb14 cbb14 vdd_logic vdda 0 midcol_driver
xd_cs15 l_cs15 cs15 csb15 vdd_logic vdda 0 midcol_driver
xd_cb15 l_cb15 cb15 cbb15 vdd_logic vdda 0 midcol_driver

* The whole channel, every pixel at half scale
ild vdda ibias_ld 16u
xchannel pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ rst_b sel_b rst_off_b shut_b ld_en ibias_ld shs shr clamp bpgnd vclamp
+ cs0 cs1 cs2 cs3 cs4 cs5 cs6 cs7 cs8 cs9 cs10 cs11 cs12 cs13 cs14 cs15
+ csb0 csb1 csb2 csb3 csb4 csb5 csb6 csb7 csb8 csb9 csb10 csb11 csb12 csb13 csb14 csb15
+ cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 cb9 cb10 cb11 cb12 cb13 cb14 cb15
+ cbb0 cbb1 cbb2 cbb3 cbb4 cbb5 cbb6 cbb7 cbb8 cbb9 cbb10 cbb11 cbb12 cbb13 cbb14 cbb15
+ ibias_sf amp_rst amp_rst_b cmfb_p1 cmfb_p2 ibias_amp out_p out_n vdda 0 midcol_channel
cload_p out_p 0 2p
cload_n out_n 0 2p
vexpose expose 0 pwl(0 0 1.55u 0 1.555u 1 2.99u 1 2.995u 0)
bph0 pd0 0 i={iph_max}*v(expose)*0.5*(1+tanh((v(pd0)-v(vdda)+{half_scale})/5m))
bph1 pd1 0 i={iph_max}*v(expose)*0.5*(1+tanh((v(pd1)-v(vdda)+{half_scale})/5m))
bph2 pd2 0 i={iph_max}*v(expose)*0.5*(1+tanh((v(pd2)-v(vdda)+{half_scale})/5m))
bph3 pd3 0 i={iph_max}*v(expose)*0.5*(1+tanh((v(pd3)-v(vdda)+{half_scale})/5m))
bph4 pd4 0 i={iph_max}*v(expose)*0.5*(1+tanh((v(pd4)-v(vdda)+{half_scale})/5m))
bph5 pd5 0 i={iph_max}*v(expose)*0.5*(1+tanh((v(pd5)-v(vdda)+{half_scale})/5m))
bph6 pd6 0 i={iph_max}*v(expose)*0.5*(1+tanh((v(pd6)-v(vdda)+{half_scale})/5m))
bph7 pd7 0 i={iph_max}*v(expose)*0.5*(1+tanh((v(pd7)-v(vdda)+{half_scale})/5m))
bph8 pd8 0 i={iph_max}*v(expose)*0.5*(1+tanh((v(pd8)-v(vdda)+{half_scale})/5m))
bph9 pd9 0 i={iph_max}*v(expose)*0.5*(1+tanh((v(pd9)-v(vdda)+{half_scale})/5m))
bph10 pd10 0 i={iph_max}*v(expose)*0.5*(1+tanh((v(pd10)-v(vdda)+{half_scale})/5m))
bph11 pd11 0 i={iph_max}*v(expose)*0.5*(1+tanh((v(pd11)-v(vdda)+{half_scale})/5m))
bph12 pd12 0 i={iph_max}*v(expose)*0.5*(1+tanh((v(pd12)-v(vdda)+{half_scale})/5m))
bph13 pd13 0 i={iph_max}*v(expose)*0.5*(1+tanh((v(pd13)-v(vdda)+{half_scale})/5m))
bph14 pd14 0 i={iph_max}*v(expose)*0.5*(1+tanh((v(pd14)-v(vdda)+{half_scale})/5m))
bph15 pd15 0 i={iph_max}*v(expose)*0.5*(1+tanh((v(pd15)-v(vdda)+{half_scale})/5m))

.control
set num_threads=1

* Keep the default truncation tolerance, which ngspice lowers to 1 for the
* whole circuit once XSPICE devices are present. Power is an average over a
* line, so the default reltol serves here, while the benches that read
* millivolts off floating nodes tighten it.
set xtrtol=7

* Solve with KLU, which runs these decks about a fifth faster than Sparse 1.3
option klu
save vdda vdd_logic i(vdda) i(vlogic) sel_b
tran 0.2n 9.1u 0 1n
rusage all > rusage.txt

* Average both supplies over line 1, from one row select to the next
let half = v(vdda)[length(v(vdda))-1]/2
meas tran line_start when v(sel_b)=$&half fall=1 td=2.9u
meas tran line_end when v(sel_b)=$&half fall=2 td=2.9u
let p_analog = -v(vdda)*i(vdda)
let p_logic = -v(vdd_logic)*i(vlogic)
meas tran analog_w avg p_analog from=$&line_start to=$&line_end
meas tran logic_w avg p_logic from=$&line_start to=$&line_end
let analog_mw = 1e3*analog_w
let drivers_logic_mw = 1e3*logic_w
let total_mw = analog_mw + drivers_logic_mw
let line_us = 1e6*(line_end - line_start)
echo "line_us = $&line_us"
echo "analog_mw = $&analog_mw"
echo "drivers_logic_mw = $&drivers_logic_mw"
echo "total_mw = $&total_mw"
.endc
.end
