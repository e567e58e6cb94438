# Layout written under its path as the cell name

## What failed

`signoff extract signoff/colproc.toml midcol_colproc` refused the first GDS from `make core`: the file had no cell midcol_colproc, only one named build/layout/midcol_colproc.

## Cause

Magic's `save` with a path renames the edit cell to that path, and `gds write` then carries the new name into the GDS.

## Fix

layout/midcol_colproc.tcl changes into the output folder and saves and writes the cell by its bare name.
