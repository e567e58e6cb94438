# Column clip and reset-sample clamp

midcol_clip sits at the bottom of every column beside the load (xclip in spice/midcol_column.spice). It holds two circuits that act only under light far past full scale: a clip that keeps the column above the hold bound, and a clamp that keeps a star shining through the reset sample from making a pixel read dark. The schematic is xschem/midcol_clip.sch, with the size and reason of every device beside it.

## Ports

| Port | Use |
|---|---|
| col | bottom of the column line, beside the load and the sampling switches |
| vclamp | clamp level of the hold capacitors, about 1.1 V, which sets the clip's knee |
| shr | reset sample, at VDDA; the reset-sample clamp acts only while it is high |
| rst_b | the selected row's reset, active low; the clamp's gate is set while it is low |
| ibias | the column load's reference (ibias_ld) |
| vdda, vss | supply |

Every bias is a copy of the load's 1 uA reference unit, so the cell takes no current from ibias and draws 4 uA from VDDA. That is 0.21 mW for sixteen columns at 3.3 V, on top of the 3.17 mW last measured by the power bench.

## Headroom

The clip has a narrow window. After the bottom plates go from vclamp to ground, a hold node sits about vclamp below the column level that it sampled, so the column must stay above about 1.1 V. The table gives the column at the bottom of the line for a pixel node at its reset level and 1.0 V and 1.2 V below it, from a DC sweep of midcol_column with the pixel node forced and the load at 16 uA, on the schematic.

| Corner | Reset | 1.0 V below | 1.2 V below |
|---|---|---|---|
| slow_cold (ss, -20 C, 3.0 V) | 2.310 V | 1.442 V | 1.270 V |
| fast_hot at 3.0 V (ff, 85 C) | 2.440 V | 1.577 V | 1.405 V |
| fast_hot (ff, 85 C, 3.6 V) | 2.973 V | 2.106 V | 1.934 V |
| typ (tt, 27 C, 3.3 V) | 2.638 V | 1.771 V | 1.598 V |

A pixel 1.2 V below its reset at slow_cold therefore leaves only 0.17 V above the bound. A g5v0d10v5 NMOS follower with its body on vss needs about 0.1 V per decade of current there (0.135 V at 85 C), because of its body effect, so the knee must sit close to the bound and must not wander with process or supply.

## Column clip

MCLIP (W=40, L=1) is an NMOS follower from vg onto the column. vg is the gate voltage of MREP (W=0.8, L=1.6), a replica that carries 1 uA with its source on vclamp. MREP runs at a higher current density than MCLIP at the load's 16 uA, so the column cannot fall below vclamp plus 0.11 to 0.12 V. The knee follows vclamp, the NMOS threshold and the body effect, and not the supply. A PMOS mirror feeds MREP, and a second load unit (MRC, MRS) takes the same 1 uA back out of vclamp, so the clamp line carries only the mismatch of two mirror units.

The knee sits that far above the bound because a clipped hold_s rests only 0.04 V above ground with a knee at vclamp + 0.03 V, and the crowbar's edge dips it by another 0.1 V for half a nanosecond (see clip_crowbar_dip.md).

| Corner | Clipped column | Rise at 1.0 V below reset | Rise at 1.2 V below reset |
|---|---|---|---|
| slow_cold | 1.207 V | 0.1 mV | 12.0 mV |
| fast_hot at 3.0 V | 1.223 V | 0.1 mV | 2.0 mV |
| fast_hot | 1.227 V | 0 | 0 |
| typ | 1.216 V | 0 | 0 |

These come from the same DC sweep, against the column without the clip. The rise is what the clip's current does to the column, and it reaches the read one for one. Within the 1.0 V swing the clip costs nothing. A pixel 1.2 V below reset, which the dark drop makes possible only when hot, loses 2 mV at fast_hot with 3.0 V. At slow_cold it would lose 12 mV, because the column is then only 0.07 V above the knee.

## Reset-sample clamp

A star keeps shining after the reset ends, so the pixel droops before SHR closes, 0.98 us later. At 10 times the full-scale rate of a two-line integration (13 nA) the droop would be 0.8 V, and the pixel would read dark. An NMOS follower cannot hold the column near its reset level, since its gate would have to sit above VDDA. MSUN is therefore a PMOS from VDDA whose gate is set from the column itself. While rst_b is low, MAZ ties MSUN as a diode on a 2 uA sink (MSC, MSS) while CC (0.2 pF) holds the column's reset level against its gate. During SHR, MEN puts MSUN's drain on the column, where its 2 uA and the sink's cancel. A droop pulls the gate down through CC, and MSUN takes over the load's 16 uA once the column has fallen about 0.20 V (slow_cold) to 0.26 V (fast_hot at 3.0 V). That amount lies between the largest droop of a pixel within full scale (1.3 nA for 0.98 us on 16 fF, about 0.08 V at the pixel and 0.07 V at the column) and the clip's margin below a full-scale column (0.24 V at slow_cold, 0.35 V at fast_hot with 3.0 V). A bright pixel's reset sample then stays above its signal sample by more than a full-scale read.

The pixel's reset kick lifts the column by 20 to 30 mV after the gate is set, so in a dark read MSUN runs a little below the sink's 2 uA and the reset sample falls by 5 to 9 mV. This is an offset common to every read and does not depend on the signal.

## Testbench

benches/bright.sp reads one line after the start through seven columns, with the sequencer in d_cosim: dark, overexposed (its pixel fully discharged before the line, the light off from rst to the end of SHR), dark, 13 nA and 130 nA of light through the whole line, dark, and a full-scale pixel read the normal way. It prints min_hold_v (the lowest hold node of any column after bpgnd closes), dark_shift_mv (the largest change of a later dark read from the first) and bright_margin_mv (the lower bright read less the full-scale read).

| Figure | Limit | slow_cold | fast_hot at 3.0 V |
|---|---|---|---|
| min_hold_v | at least 0 V | not finished | 0.035 V |
| dark_shift_mv | at most 0.1 mV | not finished | 0.0002 mV |
| bright_margin_mv | at least 0 mV | not finished | 156 mV |

These come from `signoff sim build/dev/clip.toml bright --corner fast_hot --at vdd=3.0` on the schematic. Its full-scale pixel was 0.993 V below its reset. The run took about 25 minutes on a shared machine, so the bench carries a 60-minute limit. The slow_cold run (`signoff sim build/dev/clip.toml bright --corner slow_cold`) did not finish within 60 minutes, twice, so its figures are still open.
