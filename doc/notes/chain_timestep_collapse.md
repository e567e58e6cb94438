# The fpn deck's time step collapsed in some mismatch samples

## What failed

In the CI runs of commits 888ce08 and f314117, one of the 120 fpn runs (slow_cold, mismatch sample 20) stopped at 1.842 us with "Timestep too small; timestep = 1.25e-21", naming the photodiode of the column's waiting row, so the fpn rows had no value. f9f2492 capped the fpn deck's step at 0.5 ns in place of 1 ns; sample 20 then ran through, but the CI run of 6c71342 stopped typ sample 6 at 5.842 us, naming the branch of the idle columns' hold source (xidle.vhold). Each stop repeats every time its deck runs with signoff's start-up file (`set ngbehavior=hsa`), so a deck either stops in a given sample or never does. Plain ngspice without the start-up file let sample 20 run through, which first made it look like a failure that only a loaded machine shows; the start-up file changes the dark read by about 0.4 mV and so the path of the step control, not the cause.

## Cause

Each run below is the signoff run folder of a failing sample, copied and run with signoff's start-up file (SPICE_USERINIT_DIR set to a copy of it), with its time points written out.

- Every stop falls 1.0 ns after a clock edge (1.84125, 2.06125, 5.84125 us), where the sequencer's outputs change: d_cosim's output delay is 1 ns, and ngspice must place a time point on each output change.
- Before each stop the solver was coasting at its step cap, along the 0.25 ns grid on which all the sequencer's edges lie, from a time point a few tens of femtoseconds off that grid. It came to rest 0.06 ps (sample 20), 0.07 ps (sample 33 below) and 0.11 ps (sample 6) short of the edge, and the forced step to the edge did not converge, nor any step cut from it. In one further run (a 0.4618 ns cap) the solver came 4.8 ps short, took the edge, and its next step of 42 fs did not converge.
- A forced short step fails without any edge. A piecewise-linear source with corners 1 ps apart, added at a quiet time (3.5 us) to sample 6's deck with a 1 ns cap, stops the run at the first corner every time; corners 60 fs and 0.2 ps apart stop it too, 5 ps and 20 ps apart do not. The run stops in the same way without the start-up file, with Gear integration, with reltol 1e-3, vntol 1e-5, abstol 1e-11 or 1e-13, `option minbreak`, or 10 kOhm in series with the idle columns' hold source. It runs through with abstol 1e-9, which is far too loose (see below), with the idle columns removed (tried at 1 ps only), or with only their followers removed (at 1 ps and at 60 fs); with only their trickle sources removed it runs through at 1 ps but still stops at 60 fs. The channel cannot take a step of a picosecond or less at a quiet time, and the fifteen idle followers on their ideal hold source, biased by their trickle currents, are the first part to fail.

| Change to a failing sample's deck | Sample 20, slow_cold (1 ns cap) | Sample 6, typ (0.5 ns cap) |
|---|---|---|
| none | stops at 1.842 us | stops at 5.842 us, after its measurements |
| `option itl4=50` | stops at 1.842 us | |
| `option minbreak=10p` | stops at 1.842 us | stops at 5.842 us |
| `option reltol=1e-5` | runs through | runs through |
| cap 0.4618 ns, `option chgtol=1e-17` | stops at 3.672 us | |
| d_cosim output delay 1.3 ns | runs through | runs through |
| cap 0.9618 ns or 0.4618 ns | runs through | runs through |
| `option method=gear`, 1 ns, 0.5 ns and 0.9618 ns caps | runs through | runs through |

Each change that runs through only moves the solver's grid. Gear with a 1 ns cap, run on all 40 slow_cold samples (`signoff sim signoff/midcol.toml fpn --corner slow_cold`), stopped sample 33 at 2.062 us, 0.07 ps short of an edge.

## What the fpn deck does now, and what is open

The fpn deck integrates with Gear's second-order method and caps its step at 0.976 ns.

- Gear, because it carries less numerical error than the trapezoidal rule (next section), not because it stops less: with a 1 ns cap it stopped slow_cold sample 33.
- 0.976 ns, because that length is not a multiple of the 0.25 ns grid: from a point on the grid, the first twenty capped steps end at least 10 ps from every grid point and no step ends on one before the 125th, so a solver that coasts from one edge towards the next arrives with a step of 10 ps or more, which the channel takes.

Neither removes the cause. `signoff sim signoff/midcol.toml fpn` with these settings ran all 40 samples at typ (sigma 0.272 mV) and at fast_hot (0.272 mV), and 39 of 40 at slow_cold (0.352 mV): sample 20 stopped at 3.642 us, again 1 ns after a clock edge. The fpn row therefore stands in signoff/pending as not measured at slow_cold, with these figures; the stretch row fpn_stretch, which signoff reports as a note and not as a failure, is not measured there either and is named in that row's reason. The next step is the idle-column lump: with its followers removed, the channel takes forced steps of 1 ps and 60 fs at a quiet time; with them on an ideal hold source, on 10 kOhm, or on 30 kOhm or 100 kOhm with 15 pF, it does not, and the last two fail at other nodes (the logic supply's branch, a pixel follower's body), so the followers are where to look but are not shown to be the only part. The other chain decks keep the trapezoidal rule and a 1 ns cap: none of their runs has stopped in the three clean-clone CI runs of 888ce08, f314117 and d9be9cb, and each runs the same path every time; they carry the same exposure after any change to the channel.

## The dark read carries numerical error

The same two samples were run under every change above that ran through. The dark output (mV):

| Sample | Runs | Range (mV) | Standard deviation (mV) |
|---|---|---|---|
| 20, slow_cold | 12 | -13.133 to -12.444 | 0.24 |
| 6, typ | 10 | -14.784 to -14.128 | 0.20 |

- The spread follows the pixel node: the pixel's share of the read (pd_reset - pd_signal) moves by the same amount as the output, and the pixel nodes of two slow_cold runs part in steps of 0.01 to 0.09 mV at the row's edges while the node floats (at 0.9, 1.5, 2.5, 3.0 and 4.5 us).
- The current tolerance matters: at typ, abstol 1e-11 moves the read by 1.0 mV and 1e-10 by 1.2 mV, while 1e-13 agrees with the default 1e-12 within 0.001 mV. At slow_cold, abstol 1e-13 holds three caps (1, 0.9618 and 0.4618 ns) within 0.14 mV, against 0.46 mV with 1e-12.
- The step cap matters at any tolerance: at typ the read goes from -14.578 mV (1 ns) to -14.687 (0.5 ns) and -14.784 (0.4618 ns). Gear moves it by 0.1 to 0.7 mV. Neither a charge tolerance of 1e-16 or 1e-17 C, nor reltol 1e-5, nor `option bypass=0` (which changed no figure) removed the spread.

Whole corners run with two settings show how much of this differs from sample to sample, and so reaches the fpn sigma (standard deviation of the per-sample differences, mV):

| Corner | Settings compared | Samples | Standard deviation of the differences | Sigmas |
|---|---|---|---|---|
| slow_cold | trapezoidal, 1 ns (CI of f314117) and 0.5 ns (f9f2492) | 39 | 0.461 | 0.460, 0.406 |
| slow_cold | Gear, 1 ns and 0.976 ns | 38 | 0.289 | 0.279, 0.352 |
| typ | trapezoidal 1 ns (CI of f314117) and Gear 0.976 ns | 40 | 0.263 | 0.333, 0.272 |
| fast_hot | trapezoidal 1 ns (CI of f314117) and Gear 0.976 ns | 40 | 0.392 | 0.373, 0.272 |

Between two trapezoidal runs a single read moves by about 0.33 mV (0.461 over the square root of two), between two Gear runs by about 0.2 mV, so Gear is kept. Such an error adds to the mismatch's variance: at slow_cold a sigma near 0.35 mV holds about 0.29 mV of mismatch. The measured sigma overstates the mismatch and stands as a bound against the 1.0 mV limit, not as a clean measure of it.
