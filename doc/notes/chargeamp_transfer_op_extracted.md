# Transfer operating point on the extracted amplifier

## What failed

On the extracted midcol_chargeamp at typ, the step bench's transfer operating point came out with 68 mV between the outputs, against the 10 mV that the operating-point check of the loop and step benches allows. The loop bench would have reported both margins as 0. The schematic gave 0.1 mV.

## Cause

In that operating point the inputs are held at their reset-phase voltages and the loop is open at DC, so about 70 uV of difference between the held inputs reaches the outputs amplified about 900 times. Two things put it there. The bench substituted the measured voltages into `alter` as text, which keeps six digits. More of it came from the reset state itself, which the bench recorded at 2.99 us, just as a CMFB clock edge arrived. The extraction couples the clock lines to the two sides unequally (amp_rst to in_r 0.46 fF, to in_s 1.11 fF, for example), so the clock left a small difference on the inputs that the schematic, being symmetric, never has. With full precision alone the difference was still 63 mV.

## Fix

Both benches now pass the measured vectors to `alter` at full precision and stop the CMFB clock after 65 cycles, near 2.6 us, so the reset state is recorded after 380 ns without a clock edge. This matches the sequencer, which holds cmfb_p2 on and cmfb_p1 off for the 50 ns before it releases the reset. The extracted amplifier's transfer operating point is now 0.02 to 0.05 mV between the outputs, and the step bench prints no figures at all from an operating point that fails the check.
