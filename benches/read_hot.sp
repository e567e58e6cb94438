midcol ramp read on a hot pixel's dark drop

.param dark_v=0.2
.include $ROOT/benches/read.inc
.end
