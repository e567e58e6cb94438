# Unsynchronised hold and reset release

The sequencer took hold and the release of rst_n straight into its counters. The line counter and the free-running 20-clock step counter advanced on the same enable, so a hold edge that was metastable at one clock could reach one of them and not the other. The slot and its step then disagreed for the rest of the run, and the amplifier's reset ended a few clocks after the column select instead of eight. A release of rst_n close to a clock edge had the same hazard, since every register left reset on its own.

## Fix

hold passes two registers before it reaches the counters, and the release of rst_n passes two more. Every other register is cleared by the synchronised reset, so the reset still acts at once but ends on a clock edge. The line is counted as a 20-clock segment and a step inside it, and the slot, the step and the line tick are all read from that one counter. The hold synchroniser comes out of reset held, so the counters wait until the first sampled hold has passed both stages.

| Event | Latency added |
|---|---|
| rst_n released to the first count | 2 clocks |
| hold edge to frozen or moving outputs | 2 clocks |

The whole line timing therefore starts 20 ns later after rst_n. The fpn bench at typ (`signoff sim signoff/midcol.toml fpn --corner typ --samples 0`, schematic core, one nominal run) samples at 5.833 us instead of 5.813 us, still inside its 5.85 us run, and reads a dark output of -8.299 mV against -8.171 mV before. A bench that holds the sequencer at a given clock must raise hold two clocks earlier than before.

The testbench (tb/midcol_seq_tb.sv) takes both latencies into account. It steps both edges of a hold through the clock period in 0.25 ns steps over the slots of line 3, toggles hold at seeded random times through lines 4 and 5, and checks every output against the line and slot tables throughout. tb/midcol_seq_reset_tb.sv runs the clock with every input unknown, asserts rst_n between clock edges, and counts every output bit that is X or Z from then until 1000 clocks after the release.
