# Model's offset misses the chain's dark level

## What was found

The model takes its offset from the column processors' dark transfer in the offset run. In the model bench's runs on the schematic core (`signoff sim` of a private configuration with the model bench, one corner each), that offset is -0.026 mV at typ, -0.033 mV at slow_cold and +0.010 mV at fast_hot. The chain run of the same bench reads its dark column near -8 mV, and the line fitted to its three reads crosses zero pixel-node difference at -5.05, -5.60 and -4.25 mV.

## Cause

The clip lowers every reset sample by 5 to 9 mV during SHR, which the output carries as a common dark level. The amplifier's reset release adds its own charge. Neither is in the block runs that set the offset, because both appear only in the transient chain.

## Status

Fixed. The model now takes its offset from a dark read through the chain at the same corner, and the project row model_dark holds its dark output within 1 mV of the chain's (doc/notes/model_dark_level.md). The row model_gain compares gains only and was not affected.
