# CI's cost, profiled

## What was measured

Every chain deck writes ngspice's `rusage all` after its transient into its run folder (rusage.txt), and benches/profile_runs.py sums a sign-off run's folders by bench: runs, core-minutes (from each run folder's first and last file times), time points a run, the rejected share, iterations a point and the share of the transient spent loading devices. `python3 benches/profile_runs.py build/signoff/midcol/spec` prints the table of a whole CI run.

## One run of each heavy deck, before and after

All six cells extracted, on this machine, one run at a time beside others (so each figure carries some load from its neighbours). "Sine" is the bench clock as it was, an analog 100 MHz sine into the sequencer's input bridge; "digital" is the oscillator straight into its logic (doc/notes/chain_clock_digital.md).

| Deck | Corner | Clock | Elapsed (s) | Accepted points | Rejected | Iterations a point | Device load |
|---|---|---|---|---|---|---|---|
| fpn (plain ngspice, same deck) | typ | sine | 135 | 13,864 | 5,317 | 3.65 | 73% |
| fpn (plain ngspice, same deck) | typ | digital | 97 | 12,943 | 3,314 | 3.39 | 71% |
| fpn (`signoff sim`) | typ | digital | 123 | 12,937 | 3,332 | 3.37 | 71% |
| read (`signoff sim`) | slow_cold | digital | 903 | 31,253 | 8,993 | 3.34 | 75% |
| power (`signoff sim`) | typ | digital | 1,256 | 13,613 | 2,232 | 3.44 | 75% |

Elapsed is ngspice's own wall time for the run, on one thread; the two plain fpn runs ran side by side.

With only the core drawn and the sine clock, the same fpn deck had taken 4.5 core-minutes with 20,106 time points (28% rejected), read 24.3, settle 31.9 and power 25.7 core-minutes at typ.

## Where the time points went

Counted in 100 ns windows, the sine-clocked fpn run never fell below about 119 points a window, even in the first microsecond, when nothing in the channel moves: the sine's own truncation error held the step near 0.85 ns, and that floor was half of all accepted points. Each CMFB refresh, every 200 ns, added about 250 points in its window, about 60 at each of its four driver edges, where the level shifters switch the CMFB's switches within a nanosecond. Device loading is 65 to 75% of every deck's time; the six extracted cells and thirteen gate drivers (28 transistors each with the kit's buffer) are most of the devices.

## Levers tried

| Lever | Result | Kept |
|---|---|---|
| Digital bench clock | fpn 28% less CPU, dark output within 0.005 mV, sample strobe 0.7 ns earlier | yes |
| `option bypass=1` | 37% faster, but single dark reads moved by up to 0.72 mV | no |
| tmax 2 ns, or gear integration | slower | no |
| Extracted fingers merged into one device each (m=N) | 11% faster, against a netlist that no longer matches the extraction | no |
| The C_f fault aimed at the model's own gain bench (model_transfer, three block runs and an Icarus ramp, about 1.5 minutes a corner) in place of the whole model bench (about 13 minutes a corner) | about 35 core-minutes less | yes |
| The six block configurations signed off beside the channel on two cores | their time off CI's critical path | yes |

Every specification row stays at full count: fpn has its 40 mismatch samples at each of the three corners, and each deck still runs from a 0 V supply ramp through the sequencer's start.

## Whole CI

The whole CI run's core-minutes per bench, its CPU time and its wall time are in README.md ("Running"), from benches/profile_runs.py on that run.
