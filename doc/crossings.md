# Corner crossings

The crossings that the specification's ranges allow are the corners of benches/crossings.toml: slow and cold at 3.6 V (slow_cold_3v6), fast and hot at 3.0 V (fast_hot_3v0), and passives against transistors (ss_rc_low with res and cap low at 3.0 V and -20 C, ff_rc_high with res and cap high at 3.6 V and 85 C). `make crossings` runs each block bench and the read bench there with `signoff sim benches/crossings.toml BENCH --corner slow_cold_3v6,fast_hot_3v0,ss_rc_low,ff_rc_high -j 4 --out build/crossings/BENCH`, and benches/crossings_table.py writes the tables below from the logs.

## What has run

The level shifter, the amplifier's step and loop benches and the start-up bench ran at all four crossings and met every row there. The loop bench ran with the schematic of the column processor, before the extracted core was listed. Every figure below comes from the schematic.

The read bench was started at all four crossings on the design with the clip, the shutter and the extracted core, with the Sparse 1.3 solver on a shared machine, and every run stopped at signoff's 30-minute limit, so it gave no figure. The column, column processor, leak and noise benches have not been run at the crossings. The crossings therefore stay open in signoff/pending.

## levelshift

Schematic of sky130_fd_sc_hd__buf_2, midcol_levelshift. Log: build/crossings/levelshift.log.

| Corner | delay_rise_ns | delay_fall_ns | far_delay_ns | rise_ns | fall_ns |
|---|---|---|---|---|---|
| slow_cold_3v6 | 1.4674 | 1.3416 | 5.6828 | 4.7263 | 4.044 |
| fast_hot_3v0 | 1.7943 | 1.2603 | 6.2312 | 6.3253 | 5.8915 |
| ss_rc_low | 1.8846 | 1.4986 | 6.2248 | 5.7196 | 4.7287 |
| ff_rc_high | 1.431 | 1.0836 | 5.7511 | 5.4162 | 5.1527 |

## chargeamp_step

Schematic of midcol_chargeamp. Log: build/crossings/chargeamp_step.log.

| Corner | step_overshoot_pct | step_tau_ns |
|---|---|---|
| slow_cold_3v6 | 0 | 5.497 |
| fast_hot_3v0 | 0 | 6.808 |
| ss_rc_low | 0 | 5.044 |
| ff_rc_high | 0 | 7.365 |

## loop

Schematic of midcol_chargeamp, midcol_sh, midcol_dds. Log: build/crossings/loop.log.

| Corner | pm_deg | cm_pm_deg | ocm_error_mv |
|---|---|---|---|
| slow_cold_3v6 | 104.22 | 91.858 | -0.10942 |
| fast_hot_3v0 | 100.39 | 91.362 | 11.981 |
| ss_rc_low | 100.27 | 91.767 | 6.8126 |
| ff_rc_high | 103.31 | 91.596 | 5.5105 |

- row phase_margin, met on the schematic: 100.272 deg (at least 60) at ss_rc_low; 4 values from 100.27 to 104.22
- row cm_phase_margin, met on the schematic: 91.3615 deg (at least 60) at fast_hot_3v0; 4 values from 91.362 to 91.858

## startup

Schematic of midcol_chargeamp. Log: build/crossings/startup.log.

| Corner | started | settle_us |
|---|---|---|
| slow_cold_3v6 | 1 | 1.0424 |
| fast_hot_3v0 | 1 | 0.55706 |
| ss_rc_low | 1 | 0.55658 |
| ff_rc_high | 1 | 0.95994 |

- row startup, met on the schematic: 1 pass (at least 1) at slow_cold_3v6; 4 values from 1 to 1

