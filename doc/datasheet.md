# midcol datasheet

midcol is one column readout channel for the image sensor of a telescope guider, on SKY130. Sixteen columns of 3T photodiode pixels share one fully differential charge amplifier, so a 512 x 512 array uses 32 channels. Each column reads its pixel through a sample-and-hold and a p-type source-follower delta double sampling (DDS) stage. The crowbar switch shorts the reset and signal samples through the same pair of followers, so the followers' threshold spread cancels and you need no trim. A SystemVerilog sequencer at 1.8 V runs every switch through level-shifting gate drivers at the analog supply.

A dark pixel reads about -14 mV at the differential output, a level common to every column, and the output rises by about 1 V for a 1.0 V pixel-node swing. The gain is referred to the pixel-node difference between the reset and signal sampling instants. In the fpn bench's dark reads on the extracted channel, from the CI run of `make test` on a clean clone of commit 10a00e7, the mean dark output is -14.2 mV at typ and at fast_hot over 40 mismatch samples and -12.5 mV at slow_cold over the 39 runs that ended (Results below), and every read lies between -15.2 and -11.6 mV. The channel's own part, the output less the gain times the pixel-node difference, is -10.4 to -11.1 mV in the mean at the three corners. It comes from the clip, which lowers every reset sample by 5 to 9 mV during SHR, and from the charge of the switches. The rest is the dark pixel's own node difference of about -2 to -3 mV between the two sampling instants, carried at the channel's gain. A dark frame removes this level, but the input range of the converter after the channel must include it.

```
 pixel row, 512 rows            x16 columns                                 one per channel
 +--------+  col   +---------+  +-------------------------+  bus_s/bus_r  +-----------------+
 | pixel  |--------| colload |--| sh: C_S, C_R on MIM     |===============| chargeamp       |== out_p/out_n
 | 3T     | 7.7 mm | clip    |  | dds: 2 PMOS followers,  |    240 um     | C_in, C_f,      |   2 pF each
 +--------+        +---------+  | crowbar, column select  |               | SC CMFB         |
      ^ rst_b, sel_b   ^ ld_en  +-------------------------+               +-----------------+
      +-----------------+--------------- levelshift (1.8 V to VDDA) <--- midcol_seq (100 MHz)
```

## Pins and supplies

The analog channel is the subcircuit midcol_channel in spice/midcol_channel.spice. Every control pin swings from vss to VDDA and comes from a level shifter (midcol_levelshift) driven by the sequencer. The row lines rst_b, sel_b and shut_b run 7.68 mm across the array, and the channel's own pixels sit at their far end.

| Pin | Direction | Use |
|---|---|---|
| pd0 to pd15 | analog | Photodiode node of the read pixel in each column, where the bench's light source is connected |
| rst_b | input | Reset of the read row, active low |
| sel_b | input | Select of the read row, active low |
| shut_b | input | Reset of the shutter row, active low, from the shutter strobe |
| rst_off_b | input | Reset of the unselected rows, active low, which you must pulse once after power-up |
| ld_en | input | Column load enable |
| shs, shr | input | Sample the signal level on C_S and the reset level on C_R |
| clamp, bpgnd | input | Hold-capacitor bottom plates on vclamp, then on ground (never both) |
| cs0 to cs15, csb0 to csb15 | input | Column select of each column and its complement |
| cb0 to cb15, cbb0 to cbb15 | input | Crowbar of each column and its complement |
| amp_rst, amp_rst_b | input | Amplifier reset and its complement |
| cmfb_p1, cmfb_p2 | input | The two non-overlapping phases of the switched-capacitor CMFB |
| out_p, out_n | output | Differential output, for a load of 2 pF on each side |
| vclamp | bias | Clamp level of the hold capacitors |
| ibias_ld | bias | Reference of the column loads and clips |
| ibias_sf | bias | Reference of the DDS followers |
| ibias_amp | bias | Reference of the charge amplifier |
| vdda | supply | Analog supply |
| vss | supply | Ground |

| Supply or bias | Value |
|---|---|
| vdda | 3.0 to 3.6 V |
| vdd_logic (sequencer, drivers' input stage) | 1.6 to 1.95 V, 1.8 V nominal |
| vclamp | 1.1 V |
| ibias_ld | 16 uA into the pin, 1 uA for each column |
| ibias_sf | 40 uA drawn out of the pin, 2.5 uA for each column |
| ibias_amp | 20 uA into the pin |

Each DDS stage mirrors its 2.5 uA to 100 uA in each follower while its column is selected, and to 1.25 uA while it is not. The clip in each column copies the load's reference, so it takes no current from the pin.

The sequencer is midcol_seq in rtl/midcol_seq.sv. It runs on sky130_fd_sc_hd at vdd_logic, and every output but sample drives one level shifter.

| Port | Direction | Use |
|---|---|---|
| clk | input | 100 MHz clock |
| rst_n | input | Reset, active low, asserted at once and released through two registers |
| hold | input | Freezes the sequencer and keeps every output as it is, two clocks after the edge that samples it |
| shutter_lines[8:0] | input | Lines from the shutter row to the read row, taken as each line starts (0 turns the shutter off) |
| rst, sel, ld_en | output | Row reset, row select and column load enable |
| shs, shr | output | Sample the signal and the reset level |
| clamp, bpgnd | output | Bottom plates on vclamp, then on ground |
| col_sel[15:0], crowbar[15:0] | output | One column in each slot, its crowbar only inside its own select |
| amp_rst, cmfb_p1, cmfb_p2 | output | Amplifier reset and the CMFB phases |
| sample | output | The last clock of each slot, at 1.8 V for the converter, which samples on its falling edge |
| shutter | output | Reset strobe for the row that is shutter_lines ahead of the read row |

The row decoder outside the channel turns sel, rst and shutter into the row lines of the chosen rows.

## Operating conditions

The supply range is 3.0 to 3.6 V and the temperature range is -20 to 85 C. Every figure of this datasheet is given at one of the corners below, which are the sign-off corners of the specification.

<!-- begin corners: generated by doc/datasheet.py; edit the script or its runs, not this section -->
| Corner | Process | VDDA (V) | vdd_logic (V) | Temperature (C) | Resistors, capacitors |
|---|---|---|---|---|---|
| typ | tt | 3.3 | 1.80 | 27 | typical, typical |
| slow_cold | ss | 3.0 | 1.60 | -20 | high, high |
| fast_hot | ff | 3.6 | 1.95 | 85 | low, low |
<!-- end corners -->

## Timing

Two clocks after rst_n is released, the sequencer holds the amplifier in reset for 2 us with the CMFB refreshed on every 20-clock step, and selects and resets the row once. Lines follow. In each line the row is selected, the signal level is sampled, the row is reset and the reset level is sampled. The bottom plates then go to ground and the sixteen columns are read in slots. The tables give the times from the start of a line, taken from the sequencer's source at 10 ns a clock. Each output changes one clock after the time listed, because every output is registered.

<!-- begin line: generated by doc/datasheet.py; edit the script or its runs, not this section -->
| Line phase | From (us) | To (us) |
|---|---|---|
| sel, ld_en, clamp | 0 | 2.5 |
| shs | 0.2 | 1.2 |
| rst | 1.21 | 1.51 |
| shutter, unless shutter_lines is 0 | 1.21 | 1.51 |
| shr | 1.52 | 2.49 |
| bpgnd | 2.52 | 5.85 |
| 16 column slots of 20 clocks | 2.6 | 5.8 |
| line | 0 | 6 |
<!-- end line -->

<!-- begin slot: generated by doc/datasheet.py; edit the script or its runs, not this section -->
| Slot clock | Event |
|---|---|
| 0 | previous col_sel and crowbar off, amp_rst on, cmfb_p2 off |
| 1 | col_sel on |
| 1 to 3 | cmfb_p1 on |
| 4 | cmfb_p2 on |
| 9 | amp_rst off |
| 10 | crowbar on |
| 19 | sample |
<!-- end slot -->

The CMFB is refreshed on the same 20-clock steps throughout, so in a slot its refresh falls inside the amplifier's reset. Asserting hold stretches a slot, which you can use for a slow readout or a settling measurement.

The shutter resets the row that is shutter_lines lines ahead of the read row, on the clocks of the read row's own reset, while the read pixel is held at VDDA and no sample is open. That row then integrates for shutter_lines lines less 0.31 us. With shutter_lines at 0 every row integrates for a whole frame of 512 lines.

## Transfer curve

The read bench reads four fully loaded columns over a dark-to-saturation ramp. The gain is the slope of the best straight line of the output against the pixel-node difference, and INL is the largest deviation from that line as a percentage of the full-scale output.

<!-- begin transfer: generated by doc/datasheet.py; edit the script or its runs, not this section -->
| Corner | Ramp read | Gain (V/V) | INL (%FS) | Pixel span (V) | Output span (V) |
|---|---|---|---|---|---|
| fast_hot | pass | 1.0368 | 0.202 | 1.048 | 1.084 |
| slow_cold | pass | 1.0460 | 0.114 | 1.007 | 1.053 |
| typ | pass | 1.0437 | 0.116 | 1.023 | 1.067 |

Source: extracted, read bench, `build/signoff/midcol`.

![Transfer curve and INL](datasheet_transfer.png)
<!-- end transfer -->

## Settling

The settle bench reads a dark column, then two full-scale columns. A third line repeats them with the reset and the transfer held, which gives each read's final value. The figure is the time from the start of the slot until the output stays within 1 mV of that value. The converter samples 200 ns after the slot starts.

<!-- begin settling: generated by doc/datasheet.py; edit the script or its runs, not this section -->
| Corner | Slot | Settled to 1 mV (ns) | Error at the sampling edge (mV) |
|---|---|---|---|
| slow_cold | after dark | 171.0 | -0.406 |
| slow_cold | after full | 166.8 | 0.031 |
| slow_cold temp=85 | after dark | 191.1 | -0.731 |
| slow_cold temp=85 | after full | 182.5 | -0.132 |

Source: extracted, settle bench, `build/signoff/midcol`.

![Settling of a full-scale read](datasheet_settling.png)
<!-- end settling -->

## Read noise

ngspice has no periodic noise analysis and its devices are silent in a transient, so the read noise is an estimate. The noise bench runs .noise on the column while it samples and on the amplifier in its reset and transfer phases, and adds the kT/C of each switch that it samples. Pixel reset kT/C is left out.

<!-- begin noise: generated by doc/datasheet.py; edit the script or its runs, not this section -->
| Corner | Part | At the output (uV rms) | At the input (uV rms) |
|---|---|---|---|
| fast_hot | column sampling | 119.8 | 117.2 |
| fast_hot | DDS and slot switches | 92.5 | 90.5 |
| fast_hot | amplifier reset and transfer | 210.6 | 206.0 |
| fast_hot | root sum | 259.4 | 253.7 |
| slow_cold | column sampling | 87.8 | 84.5 |
| slow_cold | DDS and slot switches | 73.8 | 71.0 |
| slow_cold | amplifier reset and transfer | 165.3 | 159.0 |
| slow_cold | root sum | 201.2 | 193.6 |
| typ | column sampling | 99.8 | 96.3 |
| typ | DDS and slot switches | 83.0 | 80.1 |
| typ | amplifier reset and transfer | 185.6 | 179.2 |
| typ | root sum | 226.4 | 218.6 |

Source: extracted, noise bench, `build/signoff/midcol`.

![Read-noise breakdown](datasheet_noise.png)
<!-- end noise -->

## Power

The power bench runs the whole channel of sixteen columns, every pixel at half scale, and averages each supply over one line from one row select to the next. The VDDA figure includes the level shifters' output stages, and the vdd_logic figure includes the kit buffers and the shifters' input stages. The sequencer's own logic is not simulated.

<!-- begin power: generated by doc/datasheet.py; edit the script or its runs, not this section -->
| Corner | VDDA (mW) | vdd_logic (mW) | Total (mW) |
|---|---|---|---|
| typ | 3.431 | 0.0029 | 3.434 |

Source: extracted, power bench, `build/signoff/midcol`.
<!-- end power -->

## Photon transfer

The photon transfer run draws 64 frames of Poisson charge through the real-number model at eight light levels, for each of the sixteen columns, and recovers the conversion gain from the slope of each column's temporal variance against its mean signal. `make ptc` on the model parameters of the CI run's typ model bench (build/signoff/midcol/spec/model/typ/model_params.txt) recovered 8.208 uV/e- against the model's own 8.480 uV/e- (-3.2 %), inside its bound of 15.9 %: the 0.41 % that the model's nonlinearity puts on the fit plus four times the slope's predicted estimation error of 3.87 % from 64 frames.

<!-- begin ptc: generated by doc/datasheet.py; edit the script or its runs, not this section -->
Source: model, photon transfer run, `build/ptc/ptc.txt`, 128 points.

![Photon transfer curve](datasheet_ptc.png)
<!-- end ptc -->

## Integration time and dark current

The photodiode's leakage grows steeply with temperature, and at 85 C a pixel that integrated for a whole frame would fill in the dark. Choose shutter_lines so that the dark drop stays within 0.2 V. The leak bench gives the longest integration that does so, from the dark current and node capacitance of one pixel at each corner and temperature. It holds the column at VDDA, so the follower adds no gate capacitance and the figure is the shortest limit. The bench caps the figure at a whole frame of 512 lines.

<!-- begin leak: generated by doc/datasheet.py; edit the script or its runs, not this section -->
| Corner | Temperature (C) | VDDA (V) | Dark current (fA) | Node (fF) | Longest integration (lines) |
|---|---|---|---|---|---|
| slow_cold | -20 | 3.0 | 0.0781 | 20.77 | 512 |
| typ temp=-20.0 | -20 | 3.3 | 0.0581 | 18.68 | 512 |
| typ temp=0.0 | 0 | 3.3 | 1.13 | 18.74 | 512 |
| typ | 27 | 3.3 | 35.5 | 18.80 | 512 |
| typ temp=40.0 | 40 | 3.3 | 155 | 18.83 | 512 |
| typ temp=60.0 | 60 | 3.3 | 1251 | 18.87 | 502 |
| typ temp=70.0 | 70 | 3.3 | 3313 | 18.89 | 190 |
| fast_hot vdd=3.0 | 85 | 3.0 | 11872 | 17.50 | 49 |
| typ temp=85.0 | 85 | 3.3 | 13236 | 18.91 | 47 |
| fast_hot | 85 | 3.6 | 11872 | 16.75 | 47 |

Source: extracted, leak bench, `build/signoff/midcol`, `build/datasheet/leak_temp`, `build/datasheet/leak_3v0`.

![Longest integration against temperature](datasheet_leak.png)
<!-- end leak -->

The project row dark_integration holds the fast_hot figure to at least 33 lines.

## Bright light

A guider sees stars far brighter than full scale, and two circuits in each column's clip (midcol_clip) act only then. The clip holds the column above vclamp plus 0.11 to 0.12 V, so after the bottom plates go to ground no hold node falls below 0 V. During SHR a PMOS follower, auto-zeroed on the column while the row is in reset, keeps the column within about 0.2 V of its reset level, so a pixel brighter than full scale reads at or above the full-scale read. The clamp lowers every reset sample by 5 to 9 mV, an offset common to every read.

Without the clamp, by a hand estimate of the design review (finding R16 of doc/design_review.rst, not a simulation), a pixel lit by more than about 9.5 nA (about 1800 times the rate that fills it in a whole frame) would lose more than half a volt from its reset sample between the end of rst and the close of SHR, and would read below full scale. The bright bench reads columns lit through the whole line at 10 and 100 times the full-scale rate of a two-line integration (13 nA and 130 nA). Brighter light has not been simulated. CI runs the bench at slow_cold and at fast_hot with 3.0 V, where the clip's window is narrowest, and its rows are in the results table below: the lowest hold node of any column, the largest shift of a dark read after the bright columns, and the margin of the bright reads over a full-scale read.

## Layout

Every leaf cell of the channel is drawn in Magic from the kit's own device generators, and every figure of the results table that names "extracted" comes from the extraction of all six (capacitance only). The array's long lines, outside the cells, stay as estimates: the 7.68 mm column line, the row lines and the 240 um bus.

| Cell | Size (um) | Matching |
|---|---|---|
| midcol_colproc, the sample-and-hold and the DDS stage | 15 x 253, at the column pitch | C_R and C_S as a common-centroid stack of four 1 pF units (R S S R); the two followers side by side in their own wells with dummies |
| midcol_chargeamp | 235.7 x 199.5, one a channel | input pair M1 M2 M2 M1 with dummies; C_in and C_f of both sides in one common-centroid array inside a ring of dummy units; the folding sources, cascodes and CMFB mirrored about the differential axis |
| midcol_pixel | 15 x 15, tiled | the node pd on local interconnect only |
| midcol_colload | 15 wide, below the array | seventeen identical rows, reference in the middle |
| midcol_clip | 15 wide, below the array | the clip follower beside its replica, in one orientation |
| midcol_levelshift | 30.62 x 16.41, one a control line | |

Tall cells are plotted on their side.

![midcol_colproc layout](midcol_colproc.png) ![midcol_chargeamp layout](midcol_chargeamp.png)

![midcol_pixel layout](midcol_pixel.png) ![midcol_colload layout](midcol_colload.png) ![midcol_clip layout](midcol_clip.png) ![midcol_levelshift layout](midcol_levelshift.png)

## Results

The table gives every row of the runs named in it, at each corner that the run covered. The source is the netlist that was simulated. "Extracted" means that all six drawn cells (core, amplifier, pixel, load, clip and level shifter) are their extractions, capacitance only, and "logic" means the sequencer in Icarus or through the OpenROAD flow. The runs in build/signoff/ are those of `make test` on a clean clone of commit d9be9cb (8 cores, 60.9 minutes, 417.9 core-minutes): the six block configurations ended SIGNOFF PASS and signoff/midcol.toml SIGNOFF OPEN. One of the 120 fpn runs (slow_cold, sample 20) stopped with a collapsed time step (doc/notes/chain_timestep_collapse.md), so signoff gives the fpn rows no value here; from the runs' logs, with the row's own statistic, the sigma of the dark reads is 0.272 mV at typ and at fast_hot over 40 samples and 0.352 mV at slow_cold over the other 39. The fpn deck integrates with Gear's method at a 0.976 ns step cap, and a single dark read still moves by about 0.2 mV with the numerics, which adds to these sigmas. The rows fpn (not measured at slow_cold) and dark_neighbour_error_hot (unmet) stand in signoff/pending, with the planted CMFB sharing fault, which the extraction no longer catches.

<!-- begin results: generated by doc/datasheet.py; edit the script or its runs, not this section -->
| Row | Limit | Unit | Figures by corner | Source | Run |
|---|---|---|---|---|---|
| step_tau | at most 11 | ns | typ 6.467, slow_cold 5.926, fast_hot 7.071 | extracted | chargeamp_step bench, `build/signoff/chargeamp` |
| knee_above_vclamp | 0 to 0.18 | V | typ 0.11593, slow_cold 0.10652, fast_hot 0.12743 | extracted | knee bench, `build/signoff/clip` |
| compliance | at most 0.35 | V | typ 0.29502, slow_cold 0.27131, fast_hot 0.32331 | extracted | compliance bench, `build/signoff/colload` |
| dark_offset | -1 to 1 | mV | typ -0.21212, slow_cold -0.16681, fast_hot -0.25813 | extracted | core bench, `build/signoff/colproc` |
| row_line_delay | at most 10 | ns | typ 6.808, slow_cold 7.6005, fast_hot 6.4777 | extracted | line bench, `build/signoff/levelshift` |
| function_typ | at least 1 | pass | typ 1 | extracted | read bench, `build/signoff/midcol` |
| function | at least 1 | pass | typ 1, slow_cold 1, fast_hot 1 | extracted | read bench, `build/signoff/midcol` |
| gain | 0.85 to 1.15 | V/V | typ 1.0437, slow_cold 1.0459, fast_hot 1.0368 | extracted | read bench, `build/signoff/midcol` |
| inl | at most 1 | %FS | typ 0.11634, slow_cold 0.11365, fast_hot 0.20155 | extracted | read bench, `build/signoff/midcol` |
| settling | at most 200 | ns | slow_cold 170.96 | extracted | settle bench, `build/signoff/midcol` |
| read_noise | at most 300 | uV | typ 218.6, slow_cold 193.59, fast_hot 253.68 | extracted | noise bench, `build/signoff/midcol` |
| phase_margin | at least 60 | deg | typ 101.25, slow_cold 102.14, fast_hot 99.558 | extracted | loop bench, `build/signoff/midcol` |
| power | at most 4.4 | mW | typ 3.4343 | extracted | power bench, `build/signoff/midcol` |
| cm_phase_margin | at least 60 | deg | typ 92.034, slow_cold 93.147, fast_hot 91.353 | extracted | loop bench, `build/signoff/midcol` |
| startup | at least 1 | pass | typ 1, slow_cold 1, fast_hot 1 | extracted | startup bench, `build/signoff/midcol` |
| model_gain | at most 1 | % | typ 0.030786, slow_cold 0.19161, fast_hot 0.2223 | model, from extracted block runs | model bench, `build/signoff/midcol` |
| sequencer_bench | at most 0 | count | typ 0 | logic | seq bench, `build/signoff/midcol` |
| sequencer_reset | at most 0 | count | typ 0 | logic | seq bench, `build/signoff/midcol` |
| flow_setup_slow | at least 0 | ns | typ 3.155 | logic | flow bench, `build/signoff/midcol` |
| flow_hold_slow | at least 0 | ns | typ 0.487 | logic | flow bench, `build/signoff/midcol` |
| flow_setup_fast | at least 0 | ns | typ 7.132 | logic | flow bench, `build/signoff/midcol` |
| flow_hold_fast | at least 0 | ns | typ 0.108 | logic | flow bench, `build/signoff/midcol` |
| flow_violations | at most 0 | count | typ 0 | logic | flow bench, `build/signoff/midcol` |
| settling_after_dark | at most 200 | ns | slow_cold 170.96 | extracted | settle bench, `build/signoff/midcol` |
| settling_after_full | at most 200 | ns | slow_cold 166.81 | extracted | settle bench, `build/signoff/midcol` |
| settling_after_dark_hot | at most 200 | ns | slow_cold temp=85 191.13 | extracted | settle bench, `build/signoff/midcol` |
| dark_neighbour_error_hot | at most 0.36 | mV | slow_cold temp=85 0.73083 | extracted | settle bench, `build/signoff/midcol` |
| model_transfer_gain | 0.85 to 1.15 | V/V | typ 1.0405, slow_cold 1.0427, fast_hot 1.0341 | extracted | model_transfer bench, `build/signoff/midcol` |
| model_dark | at most 1 | mV | typ 0.13436, slow_cold 0.52189, fast_hot 0.2368 | model, from extracted block runs | model bench, `build/signoff/midcol` |
| dark_integration | at least 33 | lines | typ 512, slow_cold 512, fast_hot 47 | extracted | leak bench, `build/signoff/midcol` |
| hot_function | at least 1 | pass | fast_hot vdd=3.6 1, fast_hot vdd=3.0 1 | extracted | read_hot bench, `build/signoff/midcol` |
| hot_gain | 0.85 to 1.15 | V/V | fast_hot vdd=3.6 1.0386, fast_hot vdd=3.0 1.0273 | extracted | read_hot bench, `build/signoff/midcol` |
| hot_inl | at most 1 | %FS | fast_hot vdd=3.6 0.13661, fast_hot vdd=3.0 0.42603 | extracted | read_hot bench, `build/signoff/midcol` |
| bright_min_hold | at least 0 | V | slow_cold vdd=3.0 0.069598, fast_hot vdd=3.0 0.085583 | extracted | bright bench, `build/signoff/midcol` |
| bright_dark_shift | at most 0.1 | mV | slow_cold vdd=3.0 0.01056, fast_hot vdd=3.0 0.00797 | extracted | bright bench, `build/signoff/midcol` |
| bright_margin | at least 0 | mV | slow_cold vdd=3.0 87.547, fast_hot vdd=3.0 148.71 | extracted | bright bench, `build/signoff/midcol` |
| follower_gain | 0.722 to 0.976 | V/V | typ 0.86714, slow_cold 0.86716, fast_hot 0.86608 | extracted | pixel_gain bench, `build/signoff/pixel` |
<!-- end results -->
