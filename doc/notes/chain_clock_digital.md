# An analog clock node set the chain decks' floor of time points

## What failed

With all six cells drawn and extracted, one nominal fpn run at typ took 135 s on one core: 13,864 accepted and 5,317 rejected time points, 70,052 iterations, 91 s of it in device loading. The time points of that run, counted in 100 ns windows, never fell below about 119 a window, not even in the first microsecond, while the supplies ramp and the sequencer is held in reset and nothing in the channel moves. About half of all accepted points were that floor.

## Cause

The bench clock was a 100 MHz sine through 50 Ohm into an analog node, which the sequencer's input bridge turned into digital edges. The sine's own truncation error held the time step near 0.85 ns on every cycle of the run, although the clock reaches the channel only through the sequencer's logic.

## Fix

benches/chain_drivers.inc now drives the sequencer's clock from a digital oscillator (XSPICE d_osc at a fixed 100 MHz) straight into its d_cosim model, and spice/midcol_control.spice bridges only rst_n and hold. The oscillator's phase puts its rising edges at 1.25 ns + k x 10 ns, where the sine's threshold crossings (0.25 ns) met the input bridge's default 1 ns delay.

The same deck, run again in plain ngspice beside the sine run on the same machine, took 97 s against 135 s (28% less): 12,943 accepted and 3,314 rejected time points and 55,172 iterations. Its dark output was -14.597 mV against -14.602 mV, its pixel-node difference -3.417 mV against -3.426 mV, and its sample strobe fell 0.7 ns earlier, from the bridges' edge shapes. With the phase left 1 ns early (edges at 0.25 ns), the dark output moved by 0.2 mV, so the phase is kept.
