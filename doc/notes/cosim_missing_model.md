# d_cosim runs on without its model

A diagnostic copy of the settle bench, run by hand with a wrong link to the compiled sequencer, finished without an error. Every sequencer output stayed low, so the amplifier never left its reset and no column was ever selected.

## Cause

ngspice's d_cosim with the Icarus back end does not stop when the file named in sim_args is missing. It reports nothing and drives its outputs low for the whole run.

## What each run does without the model

The fpn bench at typ was run in a copy of the repository whose build/seq/midcol_seq_cosim.vvp was missing, empty, or a line of text.

| Run | Missing | Empty | Not a compiled model |
|---|---|---|---|
| `signoff sim signoff/midcol.toml fpn --corner typ --samples 0` | stops at once, "sim_args: there is no file", exit 1 | stops at once, "is empty or is not a file", exit 1 | stops after the run on ngspice's "mismatched XSPICE/co-simulator input counts: 3/0", exit 1 |
| ngspice on the deck that signoff wrote, with the link to the model dangling | runs 53 s to the end, exit 0, prints "dark_mv = " with no value | | |

## Fix

Every chain bench that signoff runs fails when the model is missing, so neither the decks nor spice/midcol_control.spice need a check of their own. A plain ngspice run still ends with exit 0, but every figure of a chain bench hangs on an edge of a sequencer output (the falling edges of sample, shs, shr or sel_b, found with meas after the start), so it prints no value. `make cosim` compiles the model, and every make target that runs a chain bench depends on it. Before you run a chain deck in ngspice by hand, check that the model exists.
