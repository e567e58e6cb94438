* datasheet test channel

.subckt midcol_channel
+ pd0 pd1 rst_b sel_b
+ cs0 cs1 out_p out_n vdda vss
r1 out_p out_n 1k
.ends midcol_channel
