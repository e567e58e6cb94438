# A chain deck's time step collapsed in one mismatch sample

## What failed

In the CI run of commit 888ce08, one of the 120 fpn runs (slow_cold, mismatch sample 20) stopped at 1.842 us with "Timestep too small; timestep = 1.25e-21", naming the photodiode of the column's waiting row, so the fpn rows had no value. The time is the rising edge of cmfb_p1 in the sequencer's start, where the level shifters switch the CMFB's switches within a nanosecond. The same deck, run again alone in plain ngspice, twice, ran to its end and read -13.025 mV, with the waiting row's node at 2.76 V, far from forward bias. The failure came only on the fully loaded machine, so the chain decks are not exactly repeatable under load; the d_cosim link to Icarus is the likely source, and it was not pinned down.

## Cause

At a driver edge ngspice allows ten Newton iterations a time point (itl4) before it cuts the step by eight and tries again. A point that needs more keeps being cut, until the step falls below its floor and the transient stops.

## Fix

The chain decks (fpn, read and read_hot, settle, power, bright and the model's chain read) set `option itl4=50`. Iterations past ten are taken only where Newton has not converged, so a run that never needs them is unchanged: the same deck with itl4=50 gave the same 12,854 accepted and 3,321 rejected time points and the same -13.0252 mV. The collapse could not be reproduced, so the fix is not shown to prevent it; the next CI run is the test.
