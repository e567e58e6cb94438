# Extracted column processor against the estimated loads

## Layout

midcol_colproc is drawn by layout/midcol_colproc.tcl at the 15 um column pitch and 253.3 um tall (`make core`, zero errors in Magic's full rules). Each net of a half runs on its own vertical metal2 lane, the reset half mirrors the signal half about the column centre, and metal3 strips join the halves and carry the port labels. The four 1 pF units of C_R and C_S are stacked R S S R at the top. Each hold line reaches its top plates through a metal4 trunk, and both trunks run over the whole stack. The followers sit side by side in their own wells with a dummy gate at each end, tied to the source.

The drawn fingers differ from the schematic's nf for some devices. LVS compares the total width after parallel fingers are merged, so the schematic keeps its nf, and only the extraction carries the drawn junctions.

| Device | Schematic | Drawn |
|---|---|---|
| MPcs_s, MPcs_r (W=88 L=1) | nf=44 | 44 fingers of 2 um |
| MPsel_s, MPsel_r (W=40 L=0.5) | nf=2 | 10 fingers of 4 um |
| MPsf_s, MPsf_r (W=48 L=0.5) | nf=1 | 12 fingers of 4 um, plus two dummies |
| MPen_s, MPen_r (W=16 L=0.5) | nf=1 | 4 fingers of 4 um |
| MNsel_s, MNsel_r (W=8 L=0.5) | nf=1 | 2 fingers of 4 um |

The mirror outputs keep the 2 um finger of the reference diode. A first cut drew them as 20 fingers of 4.4 um, which a mirror deck at tt put at 84 uA for each follower instead of 103 uA (`ngspice` on the kit's tt section, 2.5 uA into the diode, drain at 2.7 V). That is the width effect that doc/notes/dds_mirror_finger_width.md describes.

## Estimated loads against the extraction

The ideal capacitors Cbp_s, Cbp_r, Cwell_s and Cwell_r and the wire loads of spice/midcol_colproc.spice are removed. The figures below come from the extracted layout (`signoff extract signoff/colproc.toml midcol_colproc`, capacitance only, build/extracted/midcol_colproc.spice).

| Node | Estimate | Extracted to vss | Extracted coupling |
|---|---|---|---|
| MIM bottom plate (bot_s, bot_r) | 30 fF | 26.7 fF, 27.6 fF | 16 fF to its own hold line, 16 fF to the other hold line, 15.4 fF between the two plates |
| Follower source and well (src_s, src_r) | 40 fF | 11.9 fF | 5.2 fF to its hold line, 3.4 fF to its bus |
| Hold line (hold_s, hold_r) | 15 fF | 8.3 fF | 52.5 fF in all, including both bottom plates |
| Bus stub (bus_s, bus_r) | 2.4 fF and 20 Ohm | 0.5 fF | 7.8 fF in all, no resistance |

Note that Magic gives each follower well only an area term (0.12 fF/um2 over 77 um2, 9.2 fF). It has no sidewall term and no voltage dependence, so the 39 um well perimeter, about 23 fF at the 0.58 fF/um of the old estimate, is not in the extracted netlist. The source node is therefore lighter than in silicon.

Each hold trunk crosses the other half's units on metal4 and couples to their bottom plates. With the hold_s trunk stopped at its own top unit, hold_s saw 8.0 fF of bot_r while hold_r saw 15.9 fF of bot_s. Both bottom plates step by vclamp together at the clamp-to-ground transfer, so that difference would move the hold difference by about 4 mV. Both trunks, and both bottom-plate lanes, now run over the whole stack, and the couplings agree within 0.2 fF.

## Results on the extracted core

The core's own row (`signoff run signoff/colproc.toml`, benches/core.sp on the extraction) gives a dark transfer of -0.212 mV at typ, -0.167 mV at slow_cold and -0.258 mV at fast_hot, against 0.007 mV on the schematic at typ.

With midcol_colproc listed by its layout in place of midcol_sh and midcol_dds, the chain benches give the figures below. Every other block is still its schematic.

| Figure | Extracted core | Run |
|---|---|---|
| Fixed-pattern noise, sigma of the dark read at typ | 0.165 mV over 12 samples (seeds 1 to 12) | fpn, `--corner typ --samples 12` |
| Mean dark read at typ | -10.75 mV (pixel node -2.7 mV) | same |
| Settling after a dark column, slow_cold | 167.0 ns | settle |
| Settling after a full-scale column, slow_cold | 163.7 ns | settle |

The fpn row has 40 samples. Only 12 were run here, so that figure is not the row's. The dark read of sample 1 is -8.05 mV when the core is simulated as its schematic in the same tree and -10.69 mV on the extraction, so the extracted core shifts the chain's dark level by about 2.6 mV. The shift is the same in every sample and adds nothing to the fixed-pattern noise.
