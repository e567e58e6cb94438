# Facing inverter gates too close

## What failed

The first drawn midcol_clip had a poly.2 error between the gates of MINVN and MINVP, the local inverter that makes shr_b.

## Cause

The two devices face each other across the well edge with their gate contacts on the facing sides, so that one short metal1 link joins both gates to shr. With MINVP at y=33.0 um the two poly ends were 0.16 um apart, and poly spacing is 0.21 um.

## Fix

MINVP moved up to y=33.1 um, which leaves 0.26 um between the poly ends. Its diffusion is still 0.48 um inside the well.
