* midcol_pixel
.subckt midcol_pixel pd vss
.ends
