# Vias too close to the auto-zero capacitor

## What failed

The first drawn midcol_clip failed Magic's full rules around the auto-zero capacitor XCC. capm.8 (via2 within 0.1 um of the MIM layer) was flagged at the via that joins the bottom plate to the column line, and capm.11 (metal3 that is not the plate within 1.34 um of the MIM layer) at the stack that brings sun_g up from the clamp's gate line to the top plate. The via3 of that stack was also drawn 0.2 um square, which Magic's via3 type refuses (it must be drawn 0.32 um square).

## Cause

The capacitor was centred at x=7.5 um, so its 10 um MIM layer reached x=11.77 um and covered the column line at x=11.23 um, where the bottom-plate via stood. The metal3 island of the sun_g stack stood only 0.76 um below the MIM layer.

## Fix

The capacitor now sits at x=6.5 um, so the MIM layer ends at x=10.77 um and the column via lands on the part of the bottom plate outside it. It also moved up to y=50.0 um, which leaves 1.56 um between the island and the MIM layer, and the via3 is drawn 0.32 um square. Keep every metal3 shape that is not the bottom plate 1.34 um away from a MIM. That is Magic's figure for capm.11, while the kit's KLayout deck asks only 0.5 um, so Magic decides.

The same rule failed again across cells, in a flat stack with the load placed right above the clip. The clip ended 0.6 um above the MIM, and the metal3 of the load's column via at its bottom edge came within 1.25 um of it. The clip now ends 1.4 um above the MIM, so no neighbour's metal3 can come closer than 1.34 um.
