# Crowbar edge takes a clipped hold node below ground

## What failed

With the clip's knee 0.03 V above vclamp, benches/bright.sp at fast_hot with 3.0 V (`signoff sim build/dev/clip.toml bright --corner fast_hot --at vdd=3.0`, schematic) gave min_hold_v = -0.060 V. The overexposed and both bright columns reached it, each at its own crowbar edge.

## Cause

After the bottom plates reach ground a clipped hold_s rests at about 0.04 V. When crowbar_b falls in 0.4 ns, the crowbar's dummy switches release their channel charge onto both hold nodes, and since the bottom-plate switch holds bot_s only through about 0.6 kOhm, hold_s and bot_s dip together by about 0.1 V for half a nanosecond before the crowbar conducts. A DC estimate of the knee does not show this.

## Fix

MREP is now W=0.8 L=1.6, so the clipped column sits 0.11 to 0.12 V above vclamp (1.207 V at slow_cold, 1.223 V at fast_hot with 3.0 V, DC on the schematic). The cost is the clip's current at the bottom of a column 1.2 V below reset at slow_cold, which lifts that column by 12 mV.
