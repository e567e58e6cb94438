# Bright bench does not finish at slow_cold

## What failed

The bright bench (benches/bright.sp) ran to the end at fast_hot with 3.0 V in about 25 minutes on a shared machine, but at slow_cold it stopped at signoff's time limit twice, at 30 and then at 60 minutes, on the schematic core. Its three rows (bright_min_hold, bright_dark_shift, bright_margin) therefore have no slow_cold figure, and they stand in signoff/pending.

## Cause

Not found. The fpn bench, which uses the same column with the clip in it, takes 7.4 minutes at slow_cold with the clip and 7.0 minutes without it (nominal runs, extracted core, same machine load), so the clip alone does not slow a dark column at slow_cold. The bright bench differs in its overexposed and bright columns, whose pixel nodes rest near 0.1 V where the bench light fades out (doc/notes/bright_light_stop.md), and in the clip and the reset-sample clamp carrying current there. A time step held small by one of those nodes at slow_cold is the likely cause, and it has not been confirmed.

## Fix

Open. The bench keeps a limit of 40 minutes, and its rows stand in benches/project.toml, outside CI (make bright), until the cause is found.
