# Model's dark level from a block run

## What failed

The model's offset left out the chain's dark level (doc/notes/model_dark_offset.md). The first fix drove one column processor and the amplifier from a bench deck of its own, with the controls as piecewise-linear sources on the sequencer's clocks, and took the dark output of slot 0 as the model's offset. At typ, on the schematic core, that deck gave dark outputs from -20 mV to +18 mV as its control timing was moved within a clock, against -10.7 mV read by the chain's fpn deck at the same corner.

## Cause

The dark level is charge left by switch edges, and it depends on the history of the row select and the reset kicks on the column line before SHR closes, on the clip's level during SHR, and on the order in which the amplifier's reset, reference and transfer switches open. A bench with its own control timing reproduces none of these exactly, so its dark level is not the chain's.

## Fix

The model bench reads its dark level from a dark read through the chain: it renders the fpn bench's own deck (benches/fpn.sp, one dark column with the sequencer in d_cosim) as a block run at the same corner, through `dark_deck()` in model/model_bench.py, and takes the model's offset from its dark_mv. The project row `model_dark` holds the model's dark output within 1 mV of the chain's dark read at every corner.
