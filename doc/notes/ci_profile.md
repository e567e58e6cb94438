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

The CI run of commit 888ce08 on a clean clone, 8 cores, empty HOME, took 60.0 minutes of wall time and 25,067 s of CPU, 417.8 core-minutes, as .ci/run printed last, against the 240 core-minute aim. benches/profile_runs.py on its build/signoff/midcol/spec gives each bench's run-minutes (each run's wall time on its own core, from its first to its last file, so slightly more than its CPU on a loaded machine):

| Bench | Runs | Run-minutes | Time points a run | Rejected | Iterations a point | Device load |
|---|---|---|---|---|---|---|
| fpn | 120 | 225.2 | 16,086 | 20% | 3.35 | 71% |
| read | 3 | 50.0 | 40,132 | 22% | 3.37 | 74% |
| settle | 2 | 31.1 | 63,134 | 21% | 3.30 | 73% |
| model | 3 | 29.6 | 17,932 | 21% | 3.37 | 73% |
| read_hot | 2 | 25.3 | 39,566 | 21% | 3.40 | 74% |
| bright | 2 | 23.0 | 21,280 | 21% | 3.40 | 74% |
| power | 1 | 19.2 | 15,845 | 14% | 3.44 | 75% |
| model_transfer | 3 | 2.4 | | | | |
| flow | 1 | 2.3 | | | | |
| noise | 3 | 1.7 | | | | |
| loop | 3 | 1.2 | | | | |
| startup | 3 | 0.8 | | | | |
| seq, leak | 4 | under 0.1 | | | | |
| total | | 411.8 | | | | |

Outside this table CI also ran the build, the unit tests, make seq with its fpn run through d_cosim, the six block configurations (beside the channel on two cores, all done within its first 12 minutes) and the planted faults (80 s). The table's total comes close to the whole CPU time because run-minutes overstate each run's CPU a little on a loaded machine.

What sets the cost: the 120 fpn runs are 55% of it, each a 5.85 us transient of one extracted column, the extracted amplifier and thirteen gate drivers, 71% of it loading devices. The aim of 240 core-minutes is not reached: it would need the fpn runs under about 0.9 core-minutes each with every other bench as it is, against 1.9. What sets the wall time: the long single runs (power 19 minutes, read about 17 a corner, settle about 16, read_hot about 13, bright about 12) start only after the fpn samples of the rows listed before them, so the run ends with about 20 minutes in which fewer than 8 cores are busy.

The CI run of f314117 gave the same figures and 430.0 core-minutes of CPU in 76.9 minutes, but other runs shared the machine during its last half hour, so its run-minutes (531 in all, in README.md) overstate the long runs at its end.

The fpn deck's step was then capped at 0.5 ns (f9f2492): 21,427 time points a run (16% rejected) and 3.04 iterations a point in `signoff sim signoff/midcol.toml fpn --corner slow_cold`, about 65,000 iterations a run against 53,500 with the 1 ns cap.

Since d9be9cb the fpn deck integrates with Gear's method at a 0.976 ns cap (doc/notes/chain_timestep_collapse.md). The CI run of d9be9cb on a clean clone, alone on the machine, took 60.9 minutes and 25,074 s of CPU (417.9 core-minutes). benches/profile_runs.py on its build/signoff/midcol/spec gives 411.4 run-minutes: fpn 233.9 (120 runs, 20,537 time points a run, 22% rejected, 3.21 iterations a point, 71% loading devices), read 43.6, settle 29.6, model 28.9, read_hot 25.9, bright 23.8, power 18.9 and the rest 6.8. Gear's extra rejected points cost what the longer cap saves, so fpn costs about as much as with the 0.5 ns cap, and the whole CI as much as the run of 888ce08.
