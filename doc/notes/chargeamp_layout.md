# Drawn charge amplifier

midcol_chargeamp is drawn by layout/midcol_chargeamp.tcl, one cell a channel at the end of the bus, 235.7 um wide and 199.5 um tall. The kit's generators draw every transistor with its guard ring, every MIM unit and every poly resistor, and the script holds only their placement, matching and wiring. `make layout` draws it and runs Magic's full rules, and signoff/chargeamp.toml checks its DRC in both decks, its LVS and the step row on the extraction.

![midcol_chargeamp layout](../midcol_chargeamp.png)

## Floorplan

The cell is mirrored about a vertical axis, the r (p) side on the left and the s (n) side on the right. From the bottom up it holds:

- the C_in and C_f array with its dummy ring, and a reference decoupling capacitor on each side of it;
- the lower row of thick-oxide NMOS: bias, CMFB and reset switches, transfer NMOS, cascodes, sinks, tail and input pair, then the switch-timing logic and the reference divider;
- a routing channel of 36 metal3 tracks, one net a track, except that mirrored nets such as out_p and out_n share one on either side of the axis;
- the upper row of PMOS: bias, transfer PMOS, cascodes, folding sources and the timing logic;
- the CMFB capacitors.

Every transistor pin of the lower row rises to its track on metal4 and every pin of the upper row falls to its track on metal2, so the two rows never cross. The capacitor bands reach the channel on metal4 lanes, the array's lanes through gaps left in the lower row. The script refuses two nets that touch or crowd each other on one metal before Magic's check runs.

| Port | Layer | Where |
|---|---|---|
| bus_s, bus_r | metal3 | bars below the array, bottom edge |
| out_p, out_n | metal4 | lanes above the CMFB capacitors, top edge |
| vdda, vss, ibias | metal3 | tracks taken to the left edge |
| amp_rst, amp_rst_b, cmfb_p1, cmfb_p2 | metal3 | tracks taken to the right edge |

## Matching

| Devices | Placement |
|---|---|
| M1, M2 (input pair) | one row, M1 M2 M2 M1, each quarter 4 fingers of 10 um, a 2-finger dummy at each end with every terminal on vss, the two halves of the tail MT outside the dummies |
| CI1 to CI4, CF1 to CF4 | one array, row A CI_r CF_r CF_s CI_s and row B CI_s CF_s CF_r CI_r, so each group of two units has its centroid at the array's centre; a ring of 16 dummy units of 22.2 um, each with both plates on vss |
| MP1, MP2 and the cascodes MP3, MP4, MN1, MN2, sinks MN3, MN4 | mirrored about the axis, same fingers as the schematic |
| CC1, CC2, CS1, CS2 | mirrored above the upper row, CS1 CC1 and CC2 CS2 |
| RD1 to RD13 | one row of 0.69 um res_high_po units, joined in series alternately at either end, vref at the seventh junction |
| CR1, CR2 | one on each side of the array |

The top plates of each row's pair in the array are joined across their gap on metal4, and the bottom plates run on metal2 lanes under the margins of their columns to bars above and below the array. Each transfer PMOS is drawn as 4 fingers of 10 um in place of the schematic's single 40 um finger, which LVS accepts because it merges parallel fingers.

The dummies are in the schematic too (MD1, MD2, CD1 to CD16) with their terminals tied as drawn. Note that LVS drops shorted dummies from both netlists, so it passes whether or not the schematic holds them and never compares their count.

## Jumpers

The three poly jumpers that the loop and step benches open are drawn at W = L = 1.65 um, one square and about 50 Ohm, because the kit's generator refuses a length under 1.65 um. They are the only res_generic_po in the cell and in the chain, so the benches open them with `alterparam sky130_fd_pr__res_generic_po r = 1e12` and `reset`, which works on the schematic and on the extraction alike. `show r : resistance` in each run's log lists exactly these three at 1e12 (XRJ1 to XRJ3 on the schematic, x2, x7 and x135 on the extraction), and the loops then close only through the probes.

## Extraction against the estimated loads

CP1 to CP8 came off the schematic. The figures below come from `signoff extract signoff/chargeamp.toml midcol_chargeamp` (capacitance only, build/extracted/midcol_chargeamp.spice).

| Node | Estimate | Extracted to vss | Extracted in all |
|---|---|---|---|
| bus_r, bus_s | 30 fF (CP1, CP2) | 36.7, 34.2 fF | 146.2, 146.7 fF |
| fb_p, fb_n | 24 fF (CP3, CP4) | 33.4, 33.9 fF | 140.1, 138.8 fF |
| out_p, out_n | 6 fF (CP5, CP6) | 11.1, 11.9 fF | 79.2, 77.5 fF |
| share_pa, share_na | 6 fF (CP7, CP8) | 8.2, 8.5 fF | 43.5, 45.0 fF |
| in_r, in_s | none | 44.1, 49.1 fF | 227.5, 229.7 fF |
| gate_r, gate_s | none | 5.7, 5.4 fF | 25.1, 23.5 fF |

The input nodes differ by 5 fF to vss, because their lanes to the channel take different routes on the two sides. Against the 3.7 pF of each input node that is 0.14%.

Magic also extracts the metal3 to metal4 overlap over each MIM capacitor (0.084 fF/um2), although the capacitor's own top plate lies between the two metals there. That adds 88.6 and 90.1 fF across C_in and 72.7 and 72.1 fF across C_f of the two sides, about 4.4% of each. Both grow alike, so the gain C_in/C_f moves by only -0.1%, but the extracted netlist overstates both capacitors by that much.

## Results

| Figure | Corner | Extracted | Schematic |
|---|---|---|---|
| Step time constant in transfer (ns), limit 11 | typ | 6.467 | 6.060 |
| | slow_cold | 5.926 | 5.524 |
| | fast_hot | 7.071 | 6.624 |
| Differential phase margin (deg) | typ | 101.25 | 102.76 |
| Differential loop crossover (MHz) | typ | 31.9 | 34.8 |
| Common-mode phase margin (deg) | typ | 92.03 | 91.62 |
| Output common mode less vref in transfer (mV) | typ | -16.8 | 4.6 |
| Started, settling after 90% supply (us) | typ | 1, 0.99 | 1, 0.83 |

The step figures come from `signoff run signoff/chargeamp.toml` (extracted) and `signoff sim signoff/chargeamp.toml chargeamp_step --schematic` (schematic). The loop and startup figures come from `signoff sim CONFIG loop startup --corner typ`, with CONFIG a scratch configuration that includes signoff/midcol.toml and lists midcol_chargeamp with its layout, and with signoff/midcol.toml itself for the schematic. Both use the extracted column processor. No step overshoots at any corner.

The extraction slows the step by about 7% at every corner and lowers the differential crossover by 8% at typ. The output common mode moves most. At the end of the reset phase it sits 24.5 mV below vref on the extraction against 3 mV on the schematic, and in the loop bench's transfer operating point 16.8 mV below against 4.6 mV above. That passes the bench's 30 mV check, and the startup bench still ends 6.8 mV from its reference against 0.85 mV on the schematic, inside its 20 mV. The CMFB's reference replica (MB8) was trimmed on the schematic to cancel switch injection, so the shift should be looked at with the chain benches before signoff/midcol.toml lists the drawn cell.
