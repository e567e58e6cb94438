# midcol

midcol is one column readout channel for the image sensor of a telescope guider, on SKY130. Sixteen columns of 3T photodiode pixels share one fully differential charge amplifier. Each column reads its pixel through a p-type source-follower delta double sampling (DDS) stage: the reset and signal samples are shorted through the same pair of followers by a crowbar switch, so the followers' threshold spread cancels and no trim is needed. A SystemVerilog sequencer at 1.8 V runs every switch through level-shifting gate drivers at the analog supply (3.0 to 3.6 V). Every leaf cell is drawn in Magic from the kit's own device generators: the column processor (the sample-and-hold and the DDS stage with their switches) at the 15 um column pitch, the pixel as a 15 um tile, the column load and the clip below the array, the amplifier and the level shifter. CI signs off each layout in a configuration of its own, and every chain bench in signoff/midcol.toml simulates the extraction of all six. A real-number SystemVerilog model, parameterised from block runs at each corner, carries the records too long for the transistors, such as the photon transfer curve.

```
 pixel row, 512 rows            x16 columns                                 one per channel
 +--------+  col   +---------+  +-------------------------+  bus_s/bus_r  +-----------------+
 | pixel  |--------| colload |--| sh: C_S, C_R on MIM     |===============| chargeamp       |== out_p/out_n
 | 3T     | 7.7 mm | clip    |  | dds: 2 PMOS followers,  |    240 um     | C_in, C_f,      |   2 pF each
 +--------+        +---------+  | crowbar, column select  |               | SC CMFB         |
      ^ rst_b, sel_b   ^ ld_en  +-------------------------+               +-----------------+
      +-----------------+--------------- levelshift (1.8 V to VDDA) <--- midcol_seq (100 MHz)
```

## Results

The figures below come from the CI run of `make test` on a clean clone of commit d9be9cb, on 8 cores with an empty HOME (60.9 minutes, 417.9 core-minutes). It ended SIGNOFF PASS on the six block configurations and SIGNOFF OPEN on signoff/midcol.toml, every failure being on signoff/pending. Every row but fpn gave the same figures as the earlier runs of 888ce08 and f314117, except model_dark, whose block run now reads the dark level with the fpn deck's new integration (below). One fpn run of 120 (slow_cold, mismatch sample 20) still stops with a collapsed time step, so signoff reports no fpn value; the fpn figures are the sigma of the dark reads in that run's logs with the row's own sample statistic, 40 samples at typ and fast_hot and the other 39 at slow_cold, and the row stands in signoff/pending as not measured at slow_cold (doc/notes/chain_timestep_collapse.md). The fpn deck integrates with Gear's method at a 0.976 ns step cap: a single dark read still moves by about 0.2 mV with the numerics (0.33 mV with the trapezoidal rule used before), and this adds to the sigma, which therefore bounds the mismatch from above rather than measuring it cleanly. "Extracted" means that all six drawn cells are their extractions (capacitance only), as each run's cells.spice says, although signoff's own tables label the rows of a configuration of kind models "schematic". The corners are those of signoff/midcol.limits.toml: typ (tt, 3.3 V, 27 C), slow_cold (ss, 3.0 V, -20 C) and fast_hot (ff, 3.6 V, 85 C). doc/datasheet.md has the same rows, and `python3 benches/results_table.py build/signoff/midcol/spec/values.csv` prints the rows of any run.

| Row | Limit | typ | slow_cold | fast_hot | Netlist |
|---|---|---|---|---|---|
| Ramp read (function) | pass | pass | pass | pass | extracted |
| Gain, pixel node to output | 0.85 to 1.15 V/V | 1.044 | 1.046 | 1.037 | extracted |
| INL over a 1.0 V swing | 1 %FS | 0.116 | 0.114 | 0.202 | extracted |
| Fixed-pattern noise, sigma of 40 samples (pending: not measured at slow_cold) | 1.0 mV (stretch 0.5) | 0.272 | 0.352 over 39 | 0.272 | extracted |
| Settling after a dark and after a full-scale column | 200 ns | | 171.0, 166.8 | | extracted |
| Settling after a dark column at 85 C (project row) | 200 ns | | 191.1 | | extracted |
| Error left by a dark neighbour at 85 C (project row, unmet) | 0.36 mV | | 0.731 | | extracted |
| Power of sixteen columns and the amplifier | 4.4 mW | 3.43 | | | extracted |
| Read noise, an estimate from .noise plus sampled kT/C | 300 uV | 218.6 | 193.6 | 253.7 | extracted |
| Phase margin, differential and common mode | 60 deg | 101.3, 92.0 | 102.1, 93.1 | 99.6, 91.4 | extracted |
| Start-up from a 0 V supply ramp | pass | pass | pass | pass | extracted |
| Model gain against the transistor chain | 1 % | 0.031 | 0.192 | 0.222 | model, extracted block runs |
| Model's own gain (project row) | 0.85 to 1.15 V/V | 1.040 | 1.043 | 1.034 | model, extracted block runs |
| Model's dark output against the chain's (project row) | 1 mV | 0.134 | 0.522 | 0.237 | model, extracted block runs |
| Longest integration within a 0.2 V dark drop (project row) | 33 lines | 512 | 512 | 47 | extracted pixel |
| Hot read on a 0.2 V dark drop: gain, INL (at 3.6 V; at 3.0 V) | as above | | | 1.039, 0.137; 1.027, 0.426 | extracted |
| Bright light at 3.0 V: lowest hold node, dark shift, bright margin | 0 V, 0.1 mV, 0 mV | | 0.070 V, 0.011 mV, 87.5 mV | 0.086 V, 0.008 mV, 148.7 mV | extracted |
| Core's dark transfer offset (signoff/colproc.toml) | 1.0 mV | -0.212 | -0.167 | -0.258 | extracted core |
| Amplifier's step time constant into 2 pF (signoff/chargeamp.toml) | 11 ns | 6.47 | 5.93 | 7.07 | extracted amplifier |
| Pixel follower gain (signoff/pixel.toml) | 0.722 to 0.976 V/V | 0.867 | 0.867 | 0.866 | extracted pixel |
| Column load compliance (signoff/colload.toml) | 0.35 V | 0.295 | 0.271 | 0.323 | extracted load |
| Clip knee above vclamp (signoff/clip.toml) | 0 to 0.18 V | 0.116 | 0.107 | 0.127 | extracted clip |
| Row line delay through the level shifter (signoff/levelshift.toml) | 10 ns | 6.81 | 7.60 | 6.48 | extracted shifter |
| Sequencer bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | logic, Icarus |
| Sequencer slack, setup and hold, slow and fast Liberty, 5% derate | 0 ns | slow 3.155, 0.487; fast 7.132, 0.108 | | | logic, routed |
| Sequencer routing, antenna, DRC, slew and cap violations | 0 | 0 | | | logic, routed |

Every drawn cell's DRC is clean in both decks and its LVS matches. Of the five planted faults, four were caught; the CMFB sharing fault is no longer caught on the amplifier's extraction and stands in signoff/pending as a listed miss (doc/notes/fault_cmfb_share_extracted.md). signoff/pending, which `make test` prints, also holds the unmet row dark_neighbour_error_hot, the fpn row (not measured at slow_cold, where one of its 40 runs stops; the stretch row fpn_stretch, which signoff prints as a note, is not measured there either) and the two parts of the specification's later work that are not built: column binning and the slope converter. The model's dark row rose from 0.009 to 0.522 mV at slow_cold because its block run reads the dark level with the fpn deck, now integrated with Gear's method, while the chain read that it is compared with keeps the trapezoidal rule, whose dark reads sit about 0.6 mV lower at slow_cold; the row is met, and reading both with one method is open.

### Extraction against schematic

| Figure | Limit | Schematic | Extracted | Margin, schematic | Margin, extracted |
|---|---|---|---|---|---|
| Settling after a dark column, slow_cold (ns) | 200 | 165.1 | 171.0 | 34.9 | 29.0 |
| Settling after a dark column, slow_cold at 85 C (ns) | 200 | 183.3 | 191.1 | 16.7 | 8.9 |
| Read noise estimate, fast_hot (uV) | 300 | 252.6 | 253.7 | 47.4 | 46.3 |
| Read noise estimate, typ, slow_cold (uV) | 300 | 219.0, 194.4 | 218.6, 193.6 | 81.0, 105.6 | 81.4, 106.4 |

The schematic figures come from `signoff sim signoff/midcol.toml settle --corner slow_cold --schematic` and `signoff sim signoff/midcol.toml noise --schematic` on f314117, the extracted ones from the CI runs. On the schematic every cell is its xschem netlist (the column processor from spice/midcol_colproc.spice) with no estimated wire loads; only the column line, the row lines and the bus are estimates in both.

## Running

You need the sign-off command `signoff`, which is installed on the machine and is the project's sign-off. It judges what the project has built, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. You also need ngspice with XSPICE and d_cosim, xschem, Magic, Netgen, Icarus Verilog, Yosys, OpenROAD with its flow scripts under `$FLOW_HOME`, KLayout, Python 3 with matplotlib (.ci/run installs it) and the SKY130 kit under `$PDK_ROOT`.

To draw the core and read the ramp at the typical corner (about 15 minutes):

    make typ

To build everything from source, run the project's own tests and sign off both configurations:

    make test

`make test` is what CI runs (.ci/run). It builds and tests everything, then signs off signoff/midcol.toml on all cores and the six block configurations beside it on two more, and prints each log whole, then signoff/pending. .ci/run prints CI's CPU time, the sum of its children's user and system time, as its last line. On a clean clone of d9be9cb on 8 cores, alone on the machine, it took 60.9 minutes and 25,074 s of CPU (417.9 core-minutes), against an aim of 240 core-minutes that is not reached; the earlier clean-clone runs of 888ce08 and f314117 took 417.8 and 430.0 core-minutes. Every row of the specification runs at full count, fpn with its 40 mismatch samples at each corner. The run-minutes of each bench of signoff/midcol.toml in the run of d9be9cb (benches/profile_runs.py on its build/signoff/midcol/spec; each run's wall time on its own core):

| Bench | Runs | Run-minutes | Share |
|---|---|---|---|
| fpn | 120 | 233.9 | 57% |
| read | 3 | 43.6 | 11% |
| settle | 2 | 29.6 | 7% |
| model | 3 | 28.9 | 7% |
| read_hot | 2 | 25.9 | 6% |
| bright | 2 | 23.8 | 6% |
| power | 1 | 18.9 | 5% |
| model_transfer, flow, noise, loop, startup, seq, leak | 17 | 6.8 | 2% |
| total | | 411.4 | |

The build, unit tests, make seq, the block configurations and the planted faults take the rest, a few core-minutes. doc/notes/ci_profile.md gives each deck's time points, rejected points and device-loading share, the levers tried, and what sets the cost and the wall time. The chain decks take their clock from a digital oscillator straight into the sequencer's logic (doc/notes/chain_clock_digital.md), which cut the fpn run by 28%, and the heavy transient decks use the KLU solver. The fpn deck integrates with Gear's method at a 0.976 ns step cap (doc/notes/chain_timestep_collapse.md); its runs took 20,537 time points (22% rejected, 3.21 iterations a point), about a quarter more Newton iterations than with the trapezoidal rule at 1 ns, which is why fpn's share is near that of the earlier 0.5 ns cap.

| Target | What it does |
|---|---|
| `make netlist` | netlists every xschem leaf cell into build/netlist/ |
| `make cosim` | compiles the sequencer for d_cosim |
| `make core` | draws midcol_colproc with layout/midcol_colproc.tcl into build/layout/ and runs Magic's DRC |
| `make pex` | extracts the core, runs its own bench at every corner, then the read bench at every corner and the fpn and settle benches on the extraction |
| `make layout` | draws every cell that has a script under layout/ into build/layout/ and runs Magic's DRC on it |
| `make png` | plots every drawn cell into doc/ (doc/midcol_colproc.png, doc/midcol_chargeamp.png) |
| `make seq` | runs the sequencer's self-checking testbench and its reset test in Icarus, then the fpn bench at typ through d_cosim against the transistors |
| `make flow` | takes the sequencer through the kit's stock OpenROAD flow on sky130_fd_sc_hd and plots it into doc/midcol_seq_layout.png |
| `make model` | runs the model bench at typ and leaves the model's parameter file in build/model/ |
| `make ptc` | draws 64 Poisson frames at eight light levels through the model and recovers the conversion gain |
| `make datasheet` | writes the tables and plots of doc/datasheet.md from a sign-off run's folders and the photon transfer run |
| `make typ` | reads the dark-to-saturation ramp at typ |
| `make corners` | reads the ramp at every corner |
| `make mc SEED=1` | runs the dark read over 40 mismatch samples at every corner, then the ramp at every corner |
| `make crossings` | runs the block benches and the read bench once at the corner crossings and writes build/crossings/table.md, which doc/crossings.md records |
| `make bright` | runs the bright bench at slow_cold and fast_hot with 3.0 V |
| `make unit` | tests the project's own measurement and table scripts |
| `make test` | all of the above that CI needs, then `signoff run` on each configuration in signoff/ |

## Blocks

| Cell | Source | Ports |
|---|---|---|
| midcol_pixel | xschem, drawn by layout/midcol_pixel.tcl | pd rst_b sel_b col vdda vss |
| midcol_colload | xschem, drawn by layout/midcol_colload.tcl | col ld_en ibias vdda vss |
| midcol_clip | xschem, drawn by layout/midcol_clip.tcl | col vclamp shr rst_b ibias vdda vss |
| midcol_sh | xschem, drawn inside midcol_colproc | col shs shr clamp bpgnd vclamp hold_s hold_r vdda vss |
| midcol_dds | xschem, drawn inside midcol_colproc | hold_s hold_r col_sel col_sel_b crowbar crowbar_b ibias_sf bus_s bus_r vdda vss |
| midcol_chargeamp | xschem, drawn by layout/midcol_chargeamp.tcl | bus_s bus_r amp_rst amp_rst_b cmfb_p1 cmfb_p2 ibias out_p out_n vdda vss |
| midcol_levelshift | xschem, drawn by layout/midcol_levelshift.tcl | in out out_b vdd_logic vdda vss |
| midcol_colproc | spice/midcol_colproc.spice, drawn by layout/midcol_colproc.tcl | col shs shr clamp bpgnd vclamp col_sel col_sel_b crowbar crowbar_b ibias_sf bus_s bus_r vdda vss |
| midcol_column | spice/midcol_column.spice | pd rst_b sel_b rst_off_b shut_b ld_en ibias_ld shs shr clamp bpgnd vclamp col_sel col_sel_b crowbar crowbar_b ibias_sf bus_s bus_r vdda vss |
| midcol_channel | spice/midcol_channel.spice | sixteen columns, the bus and the amplifier |
| midcol_seq | rtl/midcol_seq.sv | clk rst_n hold shutter_lines, and the outputs below |

A column holds its selected pixel at the far end of a 7.68 mm line, one waiting row whose reset is the shutter strobe (shut_b), the other 510 rows lumped, the load, the clip and the column processor. The bench supplies the bias currents: 1 uA for each column load on ibias (16 uA for the channel), 2.5 uA drawn out of ibias_sf for each DDS stage (40 uA for the channel), and 20 uA into the amplifier's ibias. Each DDS stage mirrors its 2.5 uA to 100 uA in each follower while its column is selected, and to 1.25 uA in each follower while it is not. The clip copies the load's 1 uA reference four times, so it takes no bench current. The clamp level vclamp is 1.1 V.

## Column clip and bright light

A guider sees stars far brighter than full scale. Two circuits in midcol_clip act only then. The clip is an NMOS follower onto the column whose gate comes from a replica at 1 uA with its source on vclamp, so the column cannot fall below vclamp plus 0.11 to 0.12 V at any corner. After the bottom plates go from vclamp to ground, every hold node therefore stays above 0 V, and no switch junction on it is forward biased. The knee follows vclamp and the NMOS threshold, not the supply, because the window between it and the full-scale column is only about 0.24 V at slow_cold.

A star also shines through the reset sample, which would make its pixel read dark. During SHR a PMOS follower, auto-zeroed on the column while the row is in reset, holds the column within about 0.2 V of its reset level, so every pixel brighter than full scale reads at or above the full-scale read. It lowers every reset sample by 5 to 9 mV, a common offset that the output carries as a dark level. The bright bench reads an overexposed column between dark ones and two columns lit through the whole line at 10 and 100 times the full-scale rate of a two-line integration. doc/notes/clip_design.md gives the sizes and the headroom.

## Integration time and dark current

The kit's photodiode leaks about 12 pA (net of the reset device's own leakage) at fast_hot, so a pixel that integrated for a whole 3.07 ms frame would be full in the dark. The sequencer therefore resets a row shutter_lines lines ahead of its read, on the clocks of the read row's own reset, while the read pixel is held at VDDA. The row decoder outside the channel picks that row. The longest integration that keeps the dark drop within 0.2 V, from each corner's own leakage and node capacitance, is given by the leak bench:

| Corner | Dark current (fA) | Node (fF) | Longest integration (lines of 6 us) |
|---|---|---|---|
| typ | 35.5 | 18.80 | 512, a whole frame |
| slow_cold | 0.078 | 20.77 | 512, a whole frame |
| fast_hot | 11872 | 16.75 | 47 (282 us) |

These come from the leak bench on the extracted pixel in the CI run of 888ce08 (build/signoff/midcol/spec/leak), with the column held at VDDA so that the follower adds no gate capacitance. The drawn pixel's node is about 2.3 fF larger than the schematic's (doc/notes/pixel_layout.md), which lowers the conversion gain and lengthens the longest integration from 40 to 47 lines at fast_hot. The datasheet gives the same at 3.0 V and over temperature. CI holds the fast_hot figure to at least 33 lines (project row dark_integration).

The read_hot bench reads the whole ramp on top of a 0.2 V dark drop at fast_hot, at 3.6 V and at 3.0 V.

## Model and photon transfer

model/midcol_model.sv is a real-number SystemVerilog model of the channel, out = G (v + a2 v^2 + a3 v^3) + offset + o_col[k], with v the pixel-node difference, charge converted to v through the pixel's node capacitance, and o_col a seeded Gaussian offset for each of the sixteen columns. The model bench (model/model_bench.py) takes its parameters from block runs at the corner it is given, each block loaded by its next stage: a DC sweep of the pixel through the column onto C_S with the node capacitance from an AC run, the column processor's transfer and the amplifier's closed-loop gain in the held transfer state, four mismatched column processors for the column offsets' spread, and a dark read of one column through the chain with the fpn bench's own deck for the offset, the chain's dark level (doc/notes/model_dark_level.md). It then reads a ramp through the model in Icarus and three pixel levels through the transistor chain, and prints the model's gain against the chain's (model_gain). The model's own gain is held to the specification's gain limits too (model_transfer_gain), which is the row that the planted C_f fault fails, and its dark output is held within 1 mV of the chain's dark read (model_dark).

`make ptc` draws 64 frames of Poisson charge at eight light levels, with a fixed seed, through the model for each of the sixteen columns, and recovers the conversion gain from the slope of each column's temporal variance against its mean signal. It fails when the recovered gain differs from the model's own by more than the bias that the model's nonlinearity puts on the fit plus four times the slope's predicted estimation error from 64 frames. tests/test_ptc.py checks that a model patched to double its gain is caught and that a frame set cut short of 64 frames fails.

## Drawn channel

Every leaf cell of the channel is drawn, each by a short Magic Tcl script under layout/ that places the kit's own generated devices (`magic::gencell sky130::...`) and holds only placement, matching and wiring. `make layout` draws them all and runs Magic's DRC on each, and `make png` plots each into doc/.

| Cell | Script | Size (um) | Matching | Configuration and its own row |
|---|---|---|---|---|
| midcol_colproc | layout/midcol_colproc.tcl | 15 x 253 | C_R and C_S as a common-centroid stack of their four 1 pF units (R S S R); the two followers side by side in their own wells with dummies; each switch pair mirrored about the column centre | signoff/colproc.toml: dark transfer offset of the core |
| midcol_chargeamp | layout/midcol_chargeamp.tcl | 235.7 x 199.5 | input pair M1 M2 M2 M1 with dummies; each side's C_in and C_f units in one common-centroid array in a ring of dummy units; folding sources, cascodes, sinks and CMFB capacitors mirrored about the differential axis | signoff/chargeamp.toml: closed-loop step time constant into 2 pF, at most 11 ns |
| midcol_pixel | layout/midcol_pixel.tcl | 15 x 15, tiles by abutment | the node pd on local interconnect only | signoff/pixel.toml: follower gain |
| midcol_colload | layout/midcol_colload.tcl | 15 wide, below the array | seventeen identical rows with the reference in the middle | signoff/colload.toml: compliance |
| midcol_clip | layout/midcol_clip.tcl | 15 wide, below the array | clip follower beside its replica in one orientation | signoff/clip.toml: knee above vclamp |
| midcol_levelshift | layout/midcol_levelshift.tcl | 30.62 x 16.41 | | signoff/levelshift.toml: delay into a full row line at slow_cold |

Each block configuration includes the locked signoff/blocks.limits.toml and checks the cell's DRC in both decks, its LVS, and its own row on its extraction at every corner. signoff/midcol.toml lists every leaf with its layout, so every chain bench, the noise estimate and the model's block runs simulate the extraction of all six cells (capacitance only, from `signoff extract`); each run's cells.spice heads every one of them "extracted by Magic". The schematics carry no estimated wire loads any more. Only the array's long lines, which lie outside the drawn cells, stay as estimates: the column line (midcol_column), the row lines (midcol_rowline) and the bus (midcol_busline). The notes doc/notes/colproc_extraction.md, chargeamp_layout.md, pixel_layout.md, load_clip_layout.md and levelshift_layout.md compare each extraction with the schematic.

![midcol_colproc layout](doc/midcol_colproc.png) ![midcol_chargeamp layout](doc/midcol_chargeamp.png)

![midcol_pixel layout](doc/midcol_pixel.png) ![midcol_colload layout](doc/midcol_colload.png) ![midcol_clip layout](doc/midcol_clip.png) ![midcol_levelshift layout](doc/midcol_levelshift.png)

## Sequencer

The sequencer runs from a 100 MHz clock. After rst_n it holds the amplifier in reset for 2 us with the CMFB refreshed every 200 ns, and selects and resets the row once. The CMFB is refreshed on the same 20-clock steps everywhere, so in a slot the refresh falls inside the amplifier's reset. Lines of 6 us follow. hold freezes the sequencer at any clock and keeps every output as it is, which stretches a slot for a settling measurement. rst_n is asserted at once and released through two registers, and hold passes two registers, so the first line starts 20 ns after the release and a hold takes effect two clocks after the edge that samples it.

| Port | Use |
|---|---|
| shutter_lines[8:0] (input) | lines from the shutter row to the read row, taken as each line starts (0 turns the shutter off, and every row then integrates for a whole frame) |
| rst, sel, ld_en | row reset, row select and column load enable |
| shs, shr | sample the signal and the reset level |
| clamp, bpgnd | hold-capacitor bottom plates on vclamp, then on ground (never both) |
| col_sel[15:0], crowbar[15:0] | one column in each slot, its crowbar only inside its own select |
| amp_rst, cmfb_p1, cmfb_p2 | amplifier reset and the two non-overlapping CMFB phases |
| sample | the last 10 ns of each slot; the converter samples on its falling edge |
| shutter | resets the row that is shutter_lines ahead of the read row, as chosen by the row decoder outside the channel. That row then integrates for shutter_lines lines less 0.31 us. |

| Line phase | Time from line start (us) |
|---|---|
| sel, ld_en, clamp on | 0 to 2.5 |
| SHS | 0.2 to 1.2 |
| rst | 1.21 to 1.51 |
| shutter, unless shutter_lines is 0 | 1.21 to 1.51 |
| SHR | 1.52 to 2.49 |
| bpgnd | 2.52 to 5.85 |
| sixteen column slots of 20 clocks | 2.6 to 5.8 |

| Slot clock | Event |
|---|---|
| 0 | previous col_sel and crowbar off, amp_rst on, cmfb_p2 off |
| 1 | col_sel on, cmfb_p1 on |
| 3 | cmfb_p1 off |
| 4 | cmfb_p2 on |
| 9 | amp_rst off |
| 10 | crowbar on |
| 19 | sample |

In the chain benches the sequencer runs in Icarus through ngspice's d_cosim, and each output reaches its level shifter through a kit sky130_fd_sc_hd__buf_2 at vdd_logic.

flow/run_flow.sh takes the sequencer through the kit's stock OpenROAD flow on sky130_fd_sc_hd at 100 MHz, through routing and the flow's own KLayout DRC, and times the routed block with OpenSTA at the ss_100C_1v60 and ff_n40C_1v95 Liberty corners with a 5% derate. The flow's `make lvs` fails as installed, so LVS of the sequencer is not run. The flow bench of signoff/midcol.toml prints the slacks and the sum of routing, antenna, DRC, slew and capacitance violations.

![midcol_seq after routing](doc/midcol_seq_layout.png)

## Benches

| Bench | Circuit | Figures |
|---|---|---|
| read | four columns, a dark-to-saturation ramp over lines 1 and 2, a waiting row reset by the shutter, the amplifier and the drivers that act | ramp_ok, gain, inl_pct |
| read_hot | the read bench with every pixel 0.2 V down from dark current | ramp_ok, gain, inl_pct |
| fpn | one dark column, fifteen more as bus load, line 1 | dark_mv (sigma over 40 samples) |
| settle | a dark column, then two full-scale columns; line 3 repeats them with the reset and the transfer held | settle_ns |
| bright | a dark, an overexposed, a dark, two bright, a dark and a full-scale column, line 1 | min_hold_v, dark_shift_mv, bright_margin_mv |
| leak | one pixel with its reset and select off, gmin 1e-18 | dark_fa, node_ff, max_lines |
| noise | command bench, .noise of each phase plus sampled kT/C | input_uv (an estimate) |
| loop | the amplifier in transfer, driven by a selected column processor, from the reset-phase operating point | pm_deg, cm_pm_deg |
| startup | amplifier and CMFB from a 0 V supply ramp, with sixteen unselected columns on the bus | started |
| power | the whole channel of sixteen columns, line 1 | total_mw |
| core | one extracted column processor, dark, into the bus and C_in (signoff/colproc.toml) | dark_out_mv |
| model | command bench: column, column processor and amplifier block runs, the model in Icarus, and a three-column chain read | gain_error_pct, gain, inl_pct |
| seq | command bench: the sequencer's self-checking testbench and reset test in Icarus | failures, unknown_outputs |
| flow | command bench: the sequencer through the stock OpenROAD flow, timed at the slow and fast Liberty corners with a 5% derate | slow_setup_ns, slow_hold_ns, fast_setup_ns, fast_hold_ns, violations |

The chain benches start from a supply ramp with no initial conditions, take their 100 MHz clock from a digital oscillator straight into the sequencer's logic (doc/notes/chain_clock_digital.md), measure only lines after the start, switch the light off from each rst to the end of SHR (except the bright columns), and refer gain and nonlinearity to the pixel-node difference at the two sampling instants. Block benches for each leaf cell are in benches/blocks/, and benches/crossings.toml runs them at the corner crossings.

## Planted faults

| Fault | Patch | Caught by |
|---|---|---|
| The n-side CMFB charge-sharing switches of the amplifier close on p1 instead of p2, in the schematic and the layout | tests/faults/cmfb_share_phase.patch | not caught on the extraction: a listed miss in signoff/pending (doc/notes/fault_cmfb_share_extracted.md) |
| The CMFB's reference switches take vbcm in place of vref, in the schematic and the layout | tests/faults/cmfb_reference.patch | the cm_phase_margin row, through the loop bench's operating-point check |
| A reset capacitor unit's bottom plate is tapped to bot_s in the layout | tests/faults/core.patch | LVS of signoff/colproc.toml |
| The second C_f unit on each side is entered and drawn at 9.9 um a side in place of 19.85 um, so C_f is 1.0 pF in place of 1.6 pF | tests/faults/cf_small_unit.patch | the model_transfer_gain row (the model's own gain, from the block runs) |
| The crowbar closes at slot clock 9, one clock early, on the amplifier's reset release | tests/faults/seq_crowbar_early.patch | the sequencer_bench row |

## Documents

doc/datasheet.md is the user's guide to the channel, with its pins, timing, operating conditions, integration limits and the results of the CI run, written by doc/datasheet.py (`make datasheet`). doc/design_review.rst holds the review of the plan and of each cut, with the test that covers each finding. doc/crossings.md records the corner crossings. doc/notes/ holds a short note on each design failure met so far, with its cause and fix.
