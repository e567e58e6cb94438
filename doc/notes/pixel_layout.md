# Drawn pixel

layout/midcol_pixel.tcl draws midcol_pixel as a 15 x 15 um tile that repeats by plain translation in both directions, so you can step it at the 15 um pitch across the columns and the 512 rows without mirroring. The kit's generators draw the four devices, and the script places them and wires them. Magic's full rules find no error in one tile or in four tiles placed side by side and one above the other (a flat check of a 2 x 2 array), and the kit's KLayout deck passes the same array.

## Floor plan

The photodiode (4.1 x 4.1 um) sits at the lower left inside its substrate ring. The native follower, drawn as two fingers of 3.6 um at L=0.9, sits to its right in its own substrate ring. The reset and select devices sit in an n-well band that runs across the whole tile from y=9.3 to y=12.6 um, so the bands of neighbouring tiles merge. Each PMOS source has a well tap beside it.

The row lines run across the tile on metal1 and the column and supply lines run down it on metal2. None of them crosses the photodiode.

| Port | Layer | Position (um) |
|---|---|---|
| col | metal2 | x=11.23, 0.3 wide, full height |
| rst_b | metal1 | y=10.54, 0.3 wide, full width |
| sel_b | metal1 | y=12.12, 0.3 wide, full width |
| vdda | metal1, metal2 | y=10.01 across, and x=14.4 down |
| vss | metal1, metal2 | y=0.385 across, and x=13.09 down |
| pd | local interconnect | y=4.35, from the photodiode contact to the follower gates |

## The node pd

The conversion gain is set by the photodiode junction, the follower's gate and the reset device's drain, plus whatever wiring pd carries. pd therefore has no metal at all. It runs on local interconnect from one contact in the middle of the photodiode to the contacts of both follower gates, which face the photodiode at the bottom of the fingers, and up to the reset drain in the well band. The column takes the follower's middle strip, so the column line sees one source junction shared by both fingers, and the drain takes the two outer strips.

The generator's default covers the whole junction with contacts and local interconnect. Magic counts that interconnect as capacitance to the substrate, although it lies on its own junction. For the photodiode alone it extracted 0.81 fF, and the whole node carried 2.81 fF of wiring in the first draft. The script instead asks the generator for one 1.16 x 1.0 um contact (dev_surround 1.55), which widens the substrate ring to 8.1 um but leaves the junction open to light. The wiring on pd is now 2.33 fF.

| Extracted capacitor on pd | fF |
|---|---|
| to vss | 1.342 |
| to col | 0.387 |
| to drain | 0.384 |
| to vdda | 0.200 |
| to rst_b | 0.022 |
| Sum | 2.335 |

These come from `signoff extract` on a configuration that lists the drawn pixel (build/extracted/midcol_pixel.spice, capacitance only).

## Node capacitance against the schematic

The schematic's estimate of about 16 fF has no wiring in it. The leak bench (`signoff sim CONFIG leak`, with midcol_pixel given its layout and parasitics = "c") holds the column at VDDA and measures the node from an AC run. The column bench (benches/blocks/column.sp) measures it from the charge that gives a 1.0 V swing, with the follower running.

| Figure | Corner | Schematic | Extracted |
|---|---|---|---|
| leak.node_ff | typ | 16.53 fF | 18.80 fF |
| leak.node_ff | slow_cold | 18.50 fF | 20.77 fF |
| leak.node_ff | fast_hot | 14.46 fF | 16.75 fF |
| leak.max_lines | fast_hot | 40 | 47 |
| column.pd_cap_ff | typ | 16.09 fF | 18.08 fF |
| column.uv_per_e | typ | 9.96 uV | 8.86 uV |

The leak bench puts the extracted node about 2.3 fF above the schematic at every corner. The conversion gain therefore falls by about 11%, and the full well for a 1.0 V swing grows to about 113 ke-. The column's gain from the pixel node hardly moves (a_px 0.862 on the schematic, 0.861 extracted), and the longer dark integration at fast_hot comes from the same extra capacitance. In the column bench's extracted run the pixel, the load, the clip and the column processor are all their extractions, and in its schematic run none is.
