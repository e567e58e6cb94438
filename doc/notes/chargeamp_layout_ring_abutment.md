# Guard rings of unequal devices abutted

## What failed

The first drawn midcol_chargeamp placed the kit's thick-oxide transistors with their guard rings abutted, so that neighbours shared a ring. Magic's full rules reported 50 errors "This layer can't abut or partially overlap between subcells" and 208 HVNTM spacing errors (hvntm.2).

## Cause

The generator's ring is as tall as its device. Two abutted devices of different widths share only part of a ring side, so the tap contacts of the two cells overlap partially, which Magic refuses between subcells. Between two n-type devices the shared p-tap ring also cuts the HVNTM implant, and the two pieces are left 0.68 um apart, under the 0.7 um rule.

## Fix

Each device now keeps its own ring, 0.6 um from its neighbour's, which puts the HVNTM pieces 1.28 um apart. The rings of one group are joined by a strip of local interconnect along the channel side, and each group is tied to its supply once, at its left corner.
