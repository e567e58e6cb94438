* midcol_colproc, extracted by Magic
.subckt midcol_colproc col vss
.ends
