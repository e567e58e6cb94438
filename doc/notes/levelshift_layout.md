# Level shifter layout

layout/midcol_levelshift.tcl draws midcol_levelshift in 30.6 x 16.4 um. The kit's generator draws every device with its own guard ring (an n-tap ring around each PMOS, a p-tap ring around each NMOS), and the script places them in seven columns of one PMOS over one NMOS. From the left, the columns are the input inverter (MPI/MNI), the out_b chain (MP4/MN4, MP3/MN3), the latch (MPA/MNU, MPB/MND) and the out chain (MP1/MN1, MP2/MN2). The two buffer chains mirror each other about the latch, so out and out_b see alike wiring. Every device keeps the schematic's size and finger count.

## Wells and supplies

The input inverter's PMOS sits alone in an n-well on vdd_logic, 3.5 um from the vdda well that holds the other six PMOS. The vdda wells of neighbouring columns are joined into one. The PMOS rings face the channel with their lower sides in line, and the NMOS rings with their upper sides, so each ring's metal1 side is carried out to its rail: vdda and vdd_logic at the top, vss at the bottom.

## Wiring

Between the two rows runs a channel of four metal2 tracks for in, in_b, node, node_b, mid and mid_b. Nets that never overlap share a track. Each gate reaches the channel on a metal1 stub at the left of its column, clear of the drain's metal3, so that no stage's input lies under its own output. The drains of each device are gathered on a metal2 bar at the channel side and joined across the channel on metal3. out and out_b run on 1.2 um of metal3 with via arrays over 2 um drain bars, which carry the row line's charging current from the four fingers of MP2 and MP4 and the two of MN2 and MN4.

| Port | Layer | Place (um, lower left origin) |
|---|---|---|
| in | metal2 | left edge, x 0 to 1.0, y 7.9 to 8.2 |
| out_b | metal3 | x 8.6 to 9.8, y 7.0 to 9.9 |
| out | metal3 | x 27.6 to 28.8, y 7.0 to 9.9 |
| vdda | metal1 | top rail, x 6.5 to 30.3, y 16.2 to 16.8 |
| vdd_logic | metal1 | top rail over the input inverter, x 0.9 to 3.3, y 16.2 to 16.8 |
| vss | metal1 | bottom rail, x 0.9 to 30.3, y 0.4 to 1.0 |

## Extraction

The extraction holds 57.6 fF of wiring. Each internal node (in, in_b, node, node_b, mid, mid_b) carries 5 to 7 fF, mostly to the wells and rings under its metal, which slows the latch and the first buffer stage. The row line delay (signoff/levelshift.toml, bench line) grows by about 0.9 ns at slow_cold:

| Corner | Schematic (ns) | Extracted (ns) |
|---|---|---|
| typ | 6.17 | 6.81 |
| slow_cold | 6.69 | 7.60 |
| fast_hot | 5.95 | 6.48 |

A first arrangement, with the rings lined up on their rails instead of on the channel, left the small latch PMOS 3.5 um from the channel and read 7.86 ns at slow_cold.

## Generated devices in a batch script

Magic refuses to place a cell exactly over an identical copy of itself ("Can't place a cell on an exact copy of itself"), and the device is then missing from the layout. MP1 and MP3, MPA and MPB, and the other pairs have the same size, so the script makes each size once with magic::gencell_makecell, sets every copy down with getcell at its own spot to the left of the cell, and only then moves it into its column.
