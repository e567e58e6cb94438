# Bright-light source stalls the time step

## What failed

A bench light source that faded out at 0 V over 20 mV, or at -0.05 V over 10 mV, stopped ngspice with "timestep too small" at the lit pixel node at fast_hot with 3.0 V, just after the row was selected again. The same source ran at slow_cold.

## Cause

The lit pixel node sits where the light fades out. When the row is selected, the follower's gate charge kicks the node by a few tens of millivolts, into the steep part of the source's tanh and, at -0.05 V, into the photodiode's forward conduction.

## Fix

The overexposed and bright sources of benches/bright.sp fade out 0.1 V above ground over 30 mV. The node then stays a little above the diode's conduction, and the column still reads it as fully discharged, because the column already rests on the clip once the pixel node is below about 1.6 V (slow_cold, 3.0 V).
