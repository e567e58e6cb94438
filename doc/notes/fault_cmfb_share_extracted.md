# The CMFB sharing fault is not caught on the extraction

## What failed

The planted fault cmfb_share_phase (tests/faults/cmfb_share_phase.patch) closes the n-side CMFB charge-sharing switches MS7 and MS8 on p1 instead of p2. It was caught on the amplifier's schematic through the loop bench's operating-point check, which zeroes the margins when the output common mode in transfer is more than 30 mV from vref. Once the amplifier was drawn, its patch touched only the schematic, which no bench simulates any more, so the fault changed nothing. With the patch extended to the layout (MS7 and MS8 re-gated after the mirroring, LVS matched), the loop bench gave an output common mode 11.1 mV below vref at typ, 0.8 mV at slow_cold and 12.7 mV at fast_hot, against 16.8 mV below at typ without the fault, and CM phase margins of 91 to 93 degrees: not caught.

## Cause

With MS7 and MS8 on p1, the n-side C_s is connected in p1 to the outputs and the CMFB node and to vref and vbcm at once, which still pulls the CMFB node to the replica's level in every p1. The loop stays a working CMFB with a different refresh, and the recorded reset state, taken after the bench's CMFB clock has stopped, shows almost no difference.

## Fix

The fault stays in signoff/midcol.toml and stands in signoff/pending as a listed miss. A second planted fault, cmfb_reference (tests/faults/cmfb_reference.patch), gives the CMFB's reference switches MS5 and MS7 vbcm in place of vref in the schematic and the layout alike; the loop bench then gives an output common mode 260 mV below vref at typ and zeroes both margins, so the cm_phase_margin row fails.
