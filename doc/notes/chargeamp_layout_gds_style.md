# Reference divider extracted as the wrong resistor

## What failed

LVS of midcol_chargeamp found none of the thirteen res_high_po units of the reference divider in the layout. The extraction held thirteen res_generic_po of the same size in their place.

## Cause

The script wrote its GDS after Magic's DRC check, which leaves a DRC output style loaded. In that style the generator's res_high_po cell was written without its RPM implant (86/20), and the unimplanted p+ poly reads back as the generic poly resistor.

## Fix

layout/midcol_chargeamp.tcl writes the GDS before the check. layout/midcol_colproc.tcl still writes after its check, which has not mattered because the core has no poly resistor, and its DRC and LVS pass on that GDS.
