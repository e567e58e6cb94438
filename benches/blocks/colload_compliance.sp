column load compliance, the lowest column level that keeps the sink current

* supplies and the bench reference of one column
vdda vdda 0 {vdd}
ibias vdda ibias 1u
ven en_src 0 {vdd}
ren en_src ld_en 50

* drive the column through the line's 3 kOhm
vcol col_src 0 1.2
rline col_src col 3k

xload col ld_en ibias vdda 0 midcol_colload

.control
set num_threads=1
save col col_src vcol#branch
dc vcol 0 2.0 2m

* refer the current to its value at 1.2 V, where the clip holds the lowest column
let sink = -i(vcol)
meas dc sink_ref find sink when v(col)=1.2 cross=1
let ratio = sink/sink_ref
meas dc col_low find v(col) when ratio=0.99 cross=1
let compliance_v = col_low
let sink_ua = 1e6*sink_ref
echo "sink_ua = $&sink_ua"
echo "compliance_v = $&compliance_v"
.endc
.end
