* midcol column processor

.subckt midcol_colproc col shs shr clamp bpgnd vclamp col_sel col_sel_b crowbar crowbar_b ibias_sf bus_s bus_r vdda vss
xsh col shs shr clamp bpgnd vclamp hold_s hold_r vdda vss midcol_sh
xdds hold_s hold_r col_sel col_sel_b crowbar crowbar_b ibias_sf bus_s bus_r vdda vss midcol_dds
.ends midcol_colproc
