# Corner crossings

The crossings that the specification's ranges allow are the corners of benches/crossings.toml: slow and cold at 3.6 V (slow_cold_3v6), fast and hot at 3.0 V (fast_hot_3v0), and passives against transistors (ss_rc_low with res and cap low at 3.0 V and -20 C, ff_rc_high with res and cap high at 3.6 V and 85 C). `make crossings` runs each block bench and the read bench there with `signoff sim benches/crossings.toml BENCH --corner slow_cold_3v6,fast_hot_3v0,ss_rc_low,ff_rc_high -j 4 --out build/crossings/BENCH`, and benches/crossings_table.py writes the tables below from the logs.

## What has run

Every bench below ran once at all four crossings in one `make crossings` run, on the design with the clip, the shutter, the synchronised sequencer and the sine bench clock, and every row held there. benches/crossings.toml includes signoff/midcol.toml, so the decks that include spice/midcol_colproc.spice (read and loop) simulated the extracted column processor; each of their runs' cells.spice holds Magic's extraction, although signoff's summary line names only the schematic cells. The column processor's own bench probes its followers' currents by schematic device name, so it ran with `--schematic`. The noise estimate keeps the schematic of the core, because it removes each switch from the noise integral by its schematic name. The block benches keep their own timing, which doc/notes/colproc_bench_history.md describes.

The lowest and highest figures over the crossings are a read gain of 1.034 to 1.051 V/V with INL at most 0.147 %FS, a read noise estimate of 193 to 254 uV, phase margins of at least 100.6 deg (differential) and 91.4 deg (common mode), and at least 40 lines of integration at ff_rc_high.


## levelshift

Schematic of sky130_fd_sc_hd__buf_2, midcol_levelshift. Log: build/crossings/levelshift.log.

| Corner | delay_rise_ns | delay_fall_ns | far_delay_ns | rise_ns | fall_ns |
|---|---|---|---|---|---|
| slow_cold_3v6 | 1.4674 | 1.3416 | 5.6828 | 4.7263 | 4.044 |
| fast_hot_3v0 | 1.7943 | 1.2603 | 6.2312 | 6.3253 | 5.8915 |
| ss_rc_low | 1.8846 | 1.4986 | 6.2248 | 5.7196 | 4.7287 |
| ff_rc_high | 1.431 | 1.0836 | 5.7511 | 5.4162 | 5.1527 |

## column

Schematic of midcol_colload, midcol_pixel, midcol_clip. Log: build/crossings/column.log.

| Corner | settle_shs_ns | shs_error_mv |
|---|---|---|
| slow_cold_3v6 | 452.49 | 0.002 |
| fast_hot_3v0 | 295.61 | -0.014 |
| ss_rc_low | 407.71 | -0.002 |
| ff_rc_high | 361.57 | -0.012 |

## colproc

Schematic of midcol_colproc. Log: build/crossings/colproc.log.

| Corner | a_sf | gain_col_to_bus | colproc_inl_pct | dark_out_mv |
|---|---|---|---|---|
| slow_cold_3v6 | 0.97029 | 0.97413 | 0.041225 | -0.01075 and 13 more |
| fast_hot_3v0 | 0.96457 | 0.96529 | -0.0037915 | -0.011658 and 13 more |
| ss_rc_low | 0.97054 | 0.97366 | 0.056694 | -0.010793 and 13 more |
| ff_rc_high | 0.9663 | 0.9674 | -0.028134 | -0.015693 and 13 more |

## colproc_switch

Schematic of midcol_sh, midcol_dds. Log: build/crossings/colproc_switch.log.

| Corner | samp_r_max_kohm | crowbar_r_max_kohm | sel_r_max_kohm | mirror_vsd_min |
|---|---|---|---|---|
| slow_cold_3v6 | 6.6056 | 0.90856 | 0.3275 | 0.41792 |
| fast_hot_3v0 | 7.5341 | 0.66457 | 0.61231 | 0.77751 |
| ss_rc_low | 11.686 | 0.58325 | 0.8665 | 0.53209 |
| ff_rc_high | 5.6577 | 0.89163 | 0.32175 | 0.67433 |

## chargeamp_step

Schematic of midcol_chargeamp. Log: build/crossings/chargeamp_step.log.

| Corner | step_overshoot_pct | step_tau_ns |
|---|---|---|
| slow_cold_3v6 | 0 | 5.497 |
| fast_hot_3v0 | 0 | 6.808 |
| ss_rc_low | 0 | 5.044 |
| ff_rc_high | 0 | 7.365 |

## loop

Schematic of midcol_chargeamp. Log: build/crossings/loop.log.

| Corner | pm_deg | cm_pm_deg | ocm_error_mv |
|---|---|---|---|
| slow_cold_3v6 | 104.57 | 91.928 | -0.10942 |
| fast_hot_3v0 | 100.62 | 91.391 | 11.981 |
| ss_rc_low | 100.68 | 91.828 | 6.8126 |
| ff_rc_high | 103.43 | 91.616 | 5.5105 |

- row phase_margin, met on the schematic: 100.616 deg (at least 60) at fast_hot_3v0; 4 values from 100.62 to 104.57
- row cm_phase_margin, met on the schematic: 91.3907 deg (at least 60) at fast_hot_3v0; 4 values from 91.391 to 91.928

## startup

Schematic of midcol_chargeamp. Log: build/crossings/startup.log.

| Corner | started | settle_us |
|---|---|---|
| slow_cold_3v6 | 1 | 1.0424 |
| fast_hot_3v0 | 1 | 0.55706 |
| ss_rc_low | 1 | 0.55658 |
| ff_rc_high | 1 | 0.95994 |

- row startup, met on the schematic: 1 pass (at least 1) at slow_cold_3v6; 4 values from 1 to 1

## leak

Schematic of midcol_pixel. Log: build/crossings/leak.log.

| Corner | dark_fa | node_ff | max_lines |
|---|---|---|---|
| slow_cold_3v6 | 0.077629 | 17.581 | 512 |
| fast_hot_3v0 | 11872 | 15.21 | 42 |
| ss_rc_low | 0.076761 | 18.502 | 512 |
| ff_rc_high | 11872 | 14.457 | 40 |

- row dark_integration, met on the schematic: 40 lines (at least 33) at ff_rc_high; 4 values from 40 to 512

## noise

Schematic of midcol_pixel, midcol_colload, midcol_clip, midcol_sh, midcol_dds and 1 more. Log: build/crossings/noise.log.

| Corner | input_uv |
|---|---|
| slow_cold_3v6 | 192.72 |
| fast_hot_3v0 | 253.68 |
| ss_rc_low | 209.45 |
| ff_rc_high | 233.34 |

- row read_noise, met on the schematic: 253.684 uV (at most 300) at fast_hot_3v0; 4 values from 192.72 to 253.68

## read

Schematic of sky130_fd_sc_hd__buf_2, midcol_chargeamp, midcol_levelshift, midcol_pixel, midcol_colload and 1 more. Log: build/crossings/read.log.

| Corner | ramp_ok | gain | inl_pct |
|---|---|---|---|
| slow_cold_3v6 | 1 | 1.0514 | 0.03683 |
| fast_hot_3v0 | 1 | 1.0336 | 0.085105 |
| ss_rc_low | 1 | 1.0495 | 0.12326 |
| ff_rc_high | 1 | 1.0354 | 0.14702 |

- row function_typ, met on the schematic: 1 pass (at least 1) at slow_cold_3v6; 4 values from 1 to 1
- row function, met on the schematic: 1 pass (at least 1) at slow_cold_3v6; 4 values from 1 to 1
- row gain, met on the schematic: 1.05143 V/V (at least 0.85, at most 1.15) at slow_cold_3v6; 4 values from 1.0336 to 1.0514
- row inl, met on the schematic: 0.147016 %FS (at most 1) at ff_rc_high; 4 values from 0.03683 to 0.14702

