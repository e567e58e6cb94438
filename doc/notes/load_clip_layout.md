# Drawn column load and clip

layout/midcol_colload.tcl and layout/midcol_clip.tcl draw the two cells that sit below the pixel array, each 15 um wide. Both carry the column line and both supplies down the cell at the pixel's x, so you can stack them below the array in either order and they join the pixel column and each other by abutment. Magic's full rules pass two copies of each side by side, and a flat stack of the clip, the load and two pixels in two columns, in both orders.

## Column load

midcol_colload is 87.28 um tall. The reference and its sixteen units form one array of seventeen identical rows at a 4.88 um pitch, with the reference in the middle row (row 8). Each row holds a cascode (W=6 L=2) on the left and its sink (W=2 L=4) on the right, turned so that the width runs across the cell, with both gate contacts on the outer side. Metal1 lines along both outer edges join every gate to ibias, and the reference cascode's drain joins the left one. In the gap between the columns of devices, a metal1 link in each row joins the cascode's source to its sink's drain, and a metal2 bus joins the sixteen units' links (sink_tap). A second metal2 bus collects the sixteen cascode drains (sink_top) and takes them to the enable switch MEN above the array, whose drain meets the column line. Substrate taps surround the array.

## Column clip

midcol_clip is 56.4 um tall. From the bottom up it holds the four load units (the clip's mirror unit, the clamp line's return unit and the two sink units of the reset-sample clamp) as rows like those of the load, then the clip follower MCLIP (four fingers of 10 um) with its replica MREP beside it in the same orientation and with its gate contact level with MCLIP's, then a well with the clamp follower MSUN, the switches MEN and MAZ, the mirror MPD and MPM and the inverter for shr, and at the top the auto-zero capacitor XCC (10 x 10 um MIM). Metal2 lanes between the strips of MCLIP and MSUN carry pref, vclamp, sun_d and vg between the regions, and metal3 straps join each lane to its devices. XCC's top plate (sun_g) drops on metal4 straight onto the gate line of MSUN, and its bottom plate meets the column line. The MIM keeps 1.4 um from the top edge, because Magic asks 1.34 um between a MIM and unrelated metal3, whichever cell it belongs to.

## Ports

| Cell | Port | Layer | Position (um) |
|---|---|---|---|
| midcol_colload | col | metal2 | x=11.23, from y=83.65 to the top edge (and a stub at the bottom edge) |
| midcol_colload | ld_en | metal3 | y=84.98, 0.6 wide, full width |
| midcol_colload | ibias | metal3 | y=42.44, 0.6 wide, full width |
| midcol_colload | vdda | metal3, metal2 | y=86.18 across, and x=14.4 down |
| midcol_colload | vss | metal1, metal2 | y=0.51 across, and x=13.09 down |
| midcol_clip | col | metal2 | x=11.23, from y=20.75 to the top edge (and a stub at the bottom edge) |
| midcol_clip | vclamp | metal3 | y=30.45, 0.6 wide, full width |
| midcol_clip | shr | metal3 | y=32.115, 0.6 wide, full width |
| midcol_clip | rst_b | metal3 | y=40.15, 0.6 wide, full width |
| midcol_clip | ibias | metal3 | y=10.72, 0.6 wide, full width |
| midcol_clip | vdda | metal3, metal2 | y=28.0 and y=38.0 across, and x=14.4 down |
| midcol_clip | vss | metal1, metal2 | y=0.51 across, and x=13.09 down |

In both cells the column line runs on metal4 past the unit rows (from y=0.95 up to y=83.9 in the load and to y=21.0 in the clip) and returns to metal2 at both ends.

## Column line and the shared bias

The unit sinks have their ibias gate contacts along x=11.5, right beside the column line at x=11.23. On metal2 over the whole array, the column coupled 6.04 fF into ibias in the load and 1.60 fF in the clip. A column steps up by as much as 0.9 V at reset, and the sixteen columns of a channel share ibias, so the step kicks the bias of every load. The column bench on the extraction took 199.8 ns to settle within 1 mV in SHR, against 147.5 ns with the schematic load, clip and pixel. On metal4 the coupling is 1.80 fF and 0.64 fF, and the SHR settling is 179.4 ns. The extraction also has 9.7 fF between sink_top and ibias, along the cascodes' drain strips beside their gates, which the schematic leaves out. No run has split the remaining 32 ns between that and the other parasitics.

## Column bench on the extraction

benches/blocks/column.sp at typ, with a configuration that includes benches/crossings.toml. The first column has every block as its schematic (`--schematic`), the second the core extracted and the rest schematic (the configuration as committed), and the third the pixel, the load, the clip and the core all extracted (capacitance only).

| Figure | Schematic | Core extracted | All extracted |
|---|---|---|---|
| settle_shs_ns | 379.7 | 387.5 | 331.0 |
| settle_shr_ns | 147.4 | 147.5 | 179.4 |
| pd_cap_ff | 16.09 | 16.09 | 18.08 |
| a_px | 0.8624 | 0.8625 | 0.8611 |
| inl_pct | 0.044 | 0.041 | 0.041 |
| col_dark_v | 2.6500 | 2.6497 | 2.6483 |
| load_ua | 16.65 | 16.70 | 16.73 |
| load_comp_v | 0.3042 | 0.3042 | 0.3036 |
| load_off_na | 0.0081 | 0.0081 | 0.0081 |

SHR closes 0.97 us after it opens, so the slower settling leaves more than 0.75 us of margin.
