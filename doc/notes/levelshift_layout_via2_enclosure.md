# Metal3 short of the drain vias in the level shifter

## What failed

The first run of layout/midcol_levelshift.tcl gave 14 errors in Magic's full rules, all of them met3.4 (metal3 overlap of via2 under 0.065 um), at the ends of the metal3 drain lines over the drain bars.

## Cause

Each drain line stopped exactly at the outer edge of its metal2 bar, and the via2 arrays were inset only 0.02 um from the bar's edges and 0.06 um from the line's sides.

## Fix

The drain lines now run 0.1 um past both bars, and the via2 arrays keep 0.07 um from the line's sides.
