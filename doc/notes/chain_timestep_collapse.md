# The fpn deck's time step collapsed in one mismatch sample

## What failed

In the CI run of commit 888ce08, one of the 120 fpn runs (slow_cold, mismatch sample 20) stopped at 1.842 us with "Timestep too small; timestep = 1.25e-21", naming the photodiode of the column's waiting row, so the fpn rows had no value. The time is the rising edge of cmfb_p1 in the sequencer's start, where the level shifters switch the CMFB's switches within a nanosecond. The waiting row's node sits at 2.76 V there, far from forward bias.

The deck fails the same way every time it runs with the start-up file that signoff writes (ngspice's HSPICE-compatible mode, `set ngbehavior=hsa`), and runs through in plain ngspice without it, which is why two plain reruns first passed and looked like a failure that only a loaded machine shows.

## Attempts

Each is the deck of that sample, run with signoff's start-up file (SPICE_USERINIT_DIR set to its folder).

| Change | Result | Dark output (mV) | Elapsed (s) |
|---|---|---|---|
| none | stops at 1.842 us | | |
| `option itl4=50` (50 Newton iterations a point in place of 10) | stops at 1.842 us (in the CI run of f314117, and dropped since) | | |
| `option method=gear` | runs through | -12.444 | 189 |
| `option gmin=1e-11` | runs through | -10.194 | 154 |
| step capped at 0.5 ns in place of 1 ns | runs through | -13.112 | 172 |

Without signoff's start-up file the deck reads -13.025 mV. Gear integration moved the dark read by 0.6 mV and a larger gmin by 2.8 mV, through the junctions of every floating node, so neither is kept.

## Fix

benches/fpn.sp caps the step at 0.5 ns. The other chain decks keep 1 ns, since none of their runs has stopped. The fpn deck now costs more time points a run; doc/notes/ci_profile.md gives its share.

## Result, and what it showed

`signoff sim signoff/midcol.toml fpn --corner slow_cold` on f9f2492 ran all 40 samples, sample 20 reading -13.112 mV, and gave a sigma of 0.406 mV. The same 39 samples that ran in the CI run of f314117 with the 1 ns cap differ from these by -0.97 to +1.17 mV, with a spread of 0.46 mV, while their sigma there was 0.460 mV. A single dark read through the chain therefore moves by up to a millivolt with the time step alone at slow_cold, far more than the 0.14 mV seen at typ on the schematic core (doc/notes/chain_clock_timestep.md), and the fpn figure at slow_cold carries that numerical spread on top of the mismatch. This is open: the fpn rows pass with either step, but their figure is not yet a clean measure of mismatch at slow_cold.

## The cap does not fix it

The CI run of 6c71342, which has the 0.5 ns cap, stopped another fpn run the same way: typ, sample 6, at 5.842 us, "Timestep too small; timestep = 6.25e-22", naming the branch of the idle columns' hold source (xidle.vhold). That is 9 ns after the sampling edge that the deck measures and 8 ns before its end. Sample 20 at slow_cold ran through in that run. Capping the step moved the collapse to another sample; it did not remove its cause. The cause is open. The fpn deck, run with signoff's start-up file (`set ngbehavior=hsa`), collapses its step at a driver edge in some mismatch samples, and a single dark read moves by up to 1 mV with the step, so the deck needs a closer look at its tolerances and at the stiff nodes of the drawn cells before CI can pass.
