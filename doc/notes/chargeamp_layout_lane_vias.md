# Capacitor lanes that stopped short of their tracks

## What failed

LVS of the first complete midcol_chargeamp found the out_p and out_n ports without any of their transistors, and 60 nets in the layout against 43 in the schematic.

## Cause

The metal4 lanes from the capacitors to the routing channel ended on their metal3 tracks without a via3, so every capacitor net was open at the channel.

## Fix

Each lane now ends with a via3 onto its track.
