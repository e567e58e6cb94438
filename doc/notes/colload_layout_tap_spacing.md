# Bottom unit too close to the substrate tap

## What failed

The first drawn midcol_colload had diff/tap.15b errors in Magic's full rules between the substrate tap row along the bottom of the cell and the sink of the lowest unit.

## Cause

The lowest row sat at y=3.3 um, which put the sink's n diffusion 0.29 um from the thick-oxide p tap, and that rule asks 0.37 um.

## Fix

The rows now start at y=3.4 um, so the gap is 0.39 um. The clip's load units use the same row origin.
