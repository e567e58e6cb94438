# Mirror outputs out of reach of a well tap

## What failed

The first drawn midcol_colproc had 25 errors in Magic's full rules (`make core`), all of them LU.3: p diffusion more than 15 um from an n-well tap. They lay in the trickle sources and the reference diode, above the mirror outputs, and later in the middle of the mirror outputs once those were drawn with 2 um fingers.

## Cause

The vdda well had taps only at its bottom and top rows. The 26 to 29 um stack of mirror fingers pushed the devices above it, and the middle of the stack itself, past 15 um from either row.

## Fix

A tap row now sits above the mirror outputs, and the outputs are split into two blocks of 11 fingers with a tap row between them. Keep every p device of the well within 15 um of a tap row when you add fingers.
