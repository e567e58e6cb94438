# Bright bench does not finish at slow_cold

## What failed

The bright bench (benches/bright.sp) ran to the end at fast_hot with 3.0 V in about 25 minutes on a shared machine, but at slow_cold it stopped at signoff's time limit twice, at 30 and then at 60 minutes, on the schematic core.

## Cause

A run of the slow_cold deck cut to its first 0.6 us did not finish in 10 minutes. Its log showed the time step near 6 fs from 4.3 ns on, while VDDA was still a few tens of millivolts. The two bright sources were lit from 0 s, unlike every other light source of the chain benches, and at slow_cold their pixel nodes, not yet reset, sat where the sources fade out while the supplies ramped. With the bright sources gated off, the same 0.8 us ran in 94 s.

## Fix

The bright pixels are lit at 0.6 us, once the supplies are up and before the start's row reset, and stay lit through the whole line as before. The bench then ran at slow_cold and at fast_hot with 3.0 V in about 13 minutes each, on the extracted core with the sine bench clock, and met its three rows at both (`signoff sim signoff/midcol.toml bright --corner slow_cold,fast_hot --at vdd=3.0 -j 2`): lowest hold node 0.062 and 0.077 V, largest dark shift 0.0029 mV, bright margin at least 94.1 mV. The rows are back in signoff/midcol.toml.
