midcol ramp read through four columns

.param dark_v=0
.include $ROOT/benches/read.inc
.end
