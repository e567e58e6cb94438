# Error left by a dark neighbour at ss, 3.0 V and 85 C

## What failed

At the slow process, 3.0 V and 85 C, a full-scale read that follows a dark column ends its slot below its held twin, the same read with its reset and its transfer held long (benches/settle.sp). With only the core drawn, the error at the sampling edge was -0.73 mV and the read left the 1 mV band until 262 ns. After a full-scale neighbour the same read settles in about 180 ns.

## What was found

The settle bench's waveforms, probed at that crossing with the core extracted, show the dark neighbour's bus level behind it. Selecting a full-scale column after a dark one steps bus_s alone by about -0.9 V, so the bus common mode steps by about -0.45 V, which C_in carries onto the amplifier's inputs while it is in reset. The CMFB node moved by -97 mV 20 ns into the slot, against -5 mV after a full-scale neighbour, and recovered in 20 to 25 ns. At the reset release (slot clock 9) about 6 mV of common mode is left at the inputs, and because bus_s and bus_r are driven through different impedances at their two levels, part of it stays as a difference of about 0.4 mV on the bus, and so at the output.

Most of the error does not decay within the reset, though: a reset released one clock later removed only a tenth of it, so a slower part, not yet found, holds the rest.

## Attempts

Each is one settle run at slow_cold with `--at temp=85` (`signoff sim signoff/midcol.toml settle --corner slow_cold --at temp=85`). "After dark" and "after full" are the errors at the sampling edge (edge_error_after_dark_mv, edge_error_after_full_mv) and the settling time after a dark neighbour.

| Netlist | Change | After dark (mV) | Settling (ns) | After full (mV) |
|---|---|---|---|---|
| core extracted, rest schematic | none | -0.727 | 261.9 | |
| core schematic | none | -0.598 | 183.8 | |
| core schematic | DDS follower bias line twice as fast (reference W=4 nf=2, 5 uA a stage) | -0.49 | 236 | |
| core schematic | amplifier's vref ideal | -0.74 | | |
| core schematic | vref decoupling four times larger | -1.03 | | |
| core, pixel, load, clip, shifter extracted; amplifier schematic with its estimated loads | none | -0.578 | 186.0 | +0.010 |
| same | CMFB sharing (cmfb_p1) moved from slot clocks 1-2 to 5-6, refresh from clock 8 | -0.486 | 184.0 | -0.136 |
| same | reset released at clock 10, crowbar at 11 | -0.528 | 192.3 | -0.289 |
| all six cells extracted | none | -0.700 | 190.5 | -0.097 |
| all six cells extracted | reset released at clock 11, crowbar at 12 | -1.558 | 204.9 | -1.263 |
| all six cells extracted | 20 pF from the follower bias line to VDDA | -0.717 | 190.7 | -0.120 |
| all six cells extracted, digital bench clock | CMFB sharing at clocks 5-6, refresh from 8 | -0.719 | 190.6 | -0.130 |
| all six cells extracted, digital bench clock | CMFB sharing at clocks 3-4, refresh from 6 | -0.799 | 192.9 | -0.213 |
| all six cells extracted, digital bench clock | none | -0.731 | 191.1 | -0.132 |
| all six cells extracted, digital bench clock | Gear integration and a 0.976 ns step cap, a check of the numerics only | -0.727 | 190.9 | -0.117 |

The first five rows were run before the other cells were drawn; the rest on the drawn channel. The last row asks whether the error is numerical, since the fpn deck's dark read moves by tenths of a millivolt with the integration method (doc/notes/chain_timestep_collapse.md): it is not, within 0.004 mV. The sine and digital bench clocks differ only in the chain decks' time steps (doc/notes/chain_clock_digital.md).

## Status

Drawing the pixel, the load, the clip and the level shifter brought the settling after a dark neighbour at this crossing back under 200 ns, and the project row settling_after_dark_hot holds it there. The error itself is not halved: no change tried moved it by more than a sixth on the drawn channel, and a later reset release costs more in the transfer than it gains. The project row dark_neighbour_error_hot (at most 0.36 mV, half of 0.73 mV) stays unmet in signoff/pending with its best figure. The sequencer keeps its timing, and the cause of the slow part is still to be found.
