* midcol chain harness with the reduced channel

.include $ROOT/benches/chain_drivers.inc

* Row lines across the array
xrow_rst rst_b rst_far 0 midcol_rowline
xrow_sel sel_b sel_far 0 midcol_rowline
xrow_shut shut_b shut_far 0 midcol_rowline

* Bus to the amplifier and its load
xbus_s bus_s amp_s 0 midcol_busline
xbus_r bus_r amp_r 0 midcol_busline
xamp amp_s amp_r amp_rst amp_rst_b cmfb_p1 cmfb_p2 ibias_amp out_p out_n vdda 0 midcol_chargeamp
cload_p out_p 0 2p
cload_n out_n 0 2p
