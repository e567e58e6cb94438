# Model bench's chain run lost the sequencer

## What failed

The first chain run of the model bench, a deck that includes spice/midcol_control.spice and benches/chain.inc and is run by the bench script rather than by signoff, ran 77 s at typ and ended with exit 0. Its log began with "$root/build/seq/midcol_seq_cosim.vvp: Unable to open input file", every meas on the falling edges of shs, shr and sample failed, and reads.txt held three lines with no numbers.

## Cause

signoff fills in $ROOT in the decks that it runs itself. A command bench's own decks get no such substitution, so ngspice met the d_cosim model's sim_args as the literal text "$root/..." (lowered) and ran the sequencer with every output low. The .include lines with $ROOT had been read through the environment, so nothing else failed.

## Fix

The bench copies midcol_control.spice and chain.inc into its run folder with the project's root written in, and includes those copies. It also stops before any run when build/seq/midcol_seq_cosim.vvp is missing, and it rejects a log with a failed meas or a reads file that does not parse, so a run without the sequencer can never give a figure.
