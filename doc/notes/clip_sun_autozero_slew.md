# Reset-sample clamp did not settle in the reset

## What failed

In the first cut of midcol_clip the reset-sample clamp let a column under 130 nA of light droop 0.75 V below its reset level during SHR at fast_hot with 3.0 V, and 1.16 V at slow_cold, instead of about 0.2 V. The run was a two-column transient of midcol_column with the clamp, one column dark and one lit through the whole line, driven by PWL sources with the line timing, on the schematic.

## Cause

The clamp's coupling capacitor was 0.45 pF and its diode ran on a 1 uA sink. While rst_b is low the column rises from its signal level to its reset level, and the capacitor lifts the gate node of MSUN with it. The diode can pull that node back down only with the sink current, about 2 V/us, so 0.3 us of reset left the gate several hundred millivolts high and MSUN nearly off.

## Fix

The capacitor is now 0.2 pF and the sink is two load units (2 uA), so the gate node slews at about 7 V/us and settles with a time constant of a few nanoseconds well inside the reset. The droop at 16 uA is then 0.20 V at slow_cold and 0.26 V at fast_hot with 3.0 V in the same run.
