# Dark current fills the pixel within a frame at 85 C

## What failed

At fast_hot a pixel discharges by about 0.8 V/ms in the dark, so a row that integrates from one read to the next (3.07 ms) reaches the bottom of its 1.0 V swing with no light. The leak bench (schematic, fast_hot) gives a net dark current of 11.9 pA on a node of 14.5 fF. No chain bench showed it, because each samples its pixel a few microseconds after a reset.

## Cause

The kit's pw2nd_05v5 photodiode leaks 13.7 pA at 85 C, nearly independent of its reverse bias. The reset device's off current (1.8 pA at fast_hot, 0.1 V below VDDA) flows the other way and takes a little of it back. At ff the kit scales the diode's junction capacitance down but leaves its leakage as it is, so the fast and hot node is both the smallest and the leakiest.

Note that the simulator's default gmin of 1e-12 adds 3.4 pA at 3.5 V to the node. The leak bench sets gmin to 1e-18.

## Fix

The sequencer resets a row a set number of lines ahead of its read (shutter_lines), on the clocks of the read row's own reset, so the integration time can be set well below a frame. The longest integration that keeps the dark drop within 0.2 V is leak.max_lines at each corner (40 lines at fast_hot). The read_hot bench reads the full ramp on top of a 0.2 V dark drop. On the schematic, with the column clip in place, it gives ramp_ok 1, gain 1.044 and 0.039 %FS nonlinearity at fast_hot, and ramp_ok 1, gain 1.034 and 0.139 %FS at fast_hot with 3.0 V.
