# Vias and plates too close to the MIM capacitors

## What failed

Magic's full rules refused the first capacitor array of midcol_chargeamp: via2 too close to a MIM capacitor (capm.8), and metal3 of another plate within 1.34 um of a capacitor (capm.11).

## Cause

Each bottom plate was taken down to its metal2 lane by a via2 under the capacitor itself. The outer dummy columns sat 25 um from the inner ones, which left 1.14 um between a dummy's capacitor and the strip-side margin of the next plate. The feedback bars above the array ran 1.0 um from the dummy row's capacitors.

## Fix

Each via2 now sits in the plate's margin on the side of its via3 strip, 0.4 or 1.0 um off the capacitor, and the two lanes of a column run under those margins. The outer columns are 25.5 um from the inner ones, and the bus and feedback bars run 1.6 and 2.6 um outside the array.
