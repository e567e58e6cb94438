# Bench clock edges set the chain decks' run time

## What failed

The chain benches took far longer than their circuits suggest. One nominal run of the fpn deck at typ (one column, 5.85 us, schematic core, the deck that `signoff sim` wrote run again in plain ngspice with `rusage all`) took 79 s on an idle core, with 30,123 accepted and 5,744 rejected time points, a median step of 45 ps. About 385 points fell in every 100 ns, even before the sequencer was released from reset.

## Cause

The 100 MHz bench clock was a pulse source with 0.5 ns edges. ngspice sets a breakpoint at each of its corners and restarts with a short step after each one, so each of the 20 clock edges in 100 ns cost about 19 time points. The clock drives only the input bridge of the sequencer, so none of those points was needed by the analog circuit.

## Fix

benches/chain_drivers.inc drives the clock as a 100 MHz sine through the same 50 Ohm, as an oscillator would, phased so that its rising crossing of the bridge threshold falls at 0.25 ns as the pulse's did. A sine has no corners. The same sample then took 20,309 time points in place of 35,867, and sampled its output 12 ps from the pulse run, with dark outputs of -8.146 and -8.209 mV. Runs of that sample that differed only in their time steps gave -8.07 to -8.21 mV, so this is within the deck's own numerical spread.
