# Charge amplifier

midcol_chargeamp is a fully differential folded-cascode charge amplifier with an offset-storing reset and a switched-capacitor common-mode feedback (CMFB). C_in is 2 pF per side (two 1 pF cap_mim_m3_1 units) and C_f is 1.6 pF per side (two 0.8 pF units), so C_in/C_f is 1.25. The schematic is xschem/midcol_chargeamp.sch, and every device carries its size reason beside it. The cell is drawn by layout/midcol_chargeamp.tcl (doc/notes/chargeamp_layout.md), so its wire and bottom-plate loads come from the extraction and the schematic holds no estimated loads.

## Ports

| Port | Direction | Use |
|---|---|---|
| bus_s, bus_r | inout | column buses, bottom plates of C_in |
| amp_rst, amp_rst_b | in | reset and its complement, at VDDA |
| cmfb_p1, cmfb_p2 | in | non-overlapping CMFB phases, at VDDA |
| ibias | inout | 20 uA from the bench into the pin, sunk by a diode (about 1.0 to 1.3 V) |
| out_p, out_n | out | outputs, 2 pF each downstream |
| vdda, vss | inout | supply |

out_p is the output whose C_f returns to the input that C_in couples to bus_r, so out_p minus out_n rises when bus_r falls and bus_s rises.

## Operation

While amp_rst is asserted, each input is shorted to the output whose C_f it carries (unity feedback) and the far plate of each C_f sits on the common-mode reference vref. C_f then holds the amplifier's offset against vref, and a dark read returns out_p = out_n = vref. When amp_rst falls, the reset switches open first, the reference switches follow two inverter delays later, and the transmission-gate transfer switches close after that (a NOR of amp_rst and the late reset). The input node is therefore isolated before any other switch moves, so only the reset switches' charge is trapped, and they carry half-size dummies on amp_rst_b.

vref is 6/13 of VDDA (1.38 V at 3.0 V, 1.52 V at 3.3 V, 1.66 V at 3.6 V) from thirteen equal res_high_po units, decoupled by 2 pF. It sits below VDDA/2 so that the NMOS reset and reference switches stay near 670 Ohm at slow_cold. The output swings 0.5 V each side about vref, 0.88 to 1.88 V at slow_cold.

The CMFB senses the outputs on Cc (0.4 pF per side) onto the gates of the NMOS sinks. In cmfb_p1 each Cs (0.4 pF) is shared with Cc, and in cmfb_p2 it is refreshed between vref and vbcm, the gate voltage of a one-fifth replica of the half circuit. The p1 sharing falls in the reset, while the outputs sit at vref, so no CMFB switch passes the signal swing, and in transfer only Cc loads the outputs. In each phase the switches on the CMFB-node side open before those on the vref or output side.

## Benches

| Bench | Deck | Figures |
|---|---|---|
| loop | benches/loop.sp | pm_deg, cm_pm_deg |
| startup | benches/startup.sp | started, settle_us |
| chargeamp | benches/blocks/chargeamp.sp | amp_ua, reset_error_uv, dark_mv, settle_ns, full_scale_v, cm_error_mv |
| chargeamp_noise | benches/blocks/chargeamp_noise.sp | transfer_noise_uv, reset_noise_uv, reset_ktc_uv, out_noise_uv |
| chargeamp_step | benches/blocks/chargeamp_step.sp | step_overshoot_pct, step_rise_ns, step_tau_ns |

To run one bench at one corner, write a configuration that includes signoff/midcol.limits.toml, lists midcol_chargeamp in [library] cells and names the deck, then run `make netlist` and `signoff sim CONFIG loop --corner slow_cold -j 1`.

The block benches (chargeamp, chargeamp_noise, chargeamp_step) drive the buses through a bench PMOS follower at 100 uA with 0.45 pF. The loop bench drives them from a real midcol_colproc in its transfer, with fifteen idle columns and the bus line, and the start-up bench loads them with sixteen idle columns and the bus line, as during the sequencer's start. Every bench drives the switch inputs through 200 Ohm with 1.5 ns edges at VDDA and loads each output with 2 pF.

The loop and noise benches settle the reset phase in a 3 us transient with the CMFB clocked, then hold the inputs at their reset-phase voltages and the CMFB node at the voltage left on Cc, each through 1 GOhm or more. In the loop and step benches the CMFB clock stops near 2.6 us, so that the recorded reset state carries no clock feedthrough (doc/notes/chargeamp_transfer_op_extracted.md). The transfer operating point is printed, and the figures read 0 when its common mode is more than 30 mV from vref, its differential output more than 10 mV, or its common mode more than 15 mV from the reset phase. Because C_in, C_f and the CMFB are inside the cell, the loops can only be broken inside it: three 50 Ohm poly jumpers, 1.65 um square, which is as short as the kit's generator draws (RJ1 and RJ2 at the input gates, RJ3 at the sink gates), are opened, and Tian probes close the loops. The jumpers are the deck's only res_generic_po, so each bench opens them with `alterparam sky130_fd_pr__res_generic_po r = 1e12` and `reset` before its first analysis. That reaches them on the schematic and on the extraction alike, where Magic renumbers the devices, and `show r : resistance` lists in the log the three resistors at 1e12.

The step bench takes the same transfer operating point, with the jumpers open and a 0 V source in place of RJ3 to keep the CMFB loop closed, and steps the two probe sources by plus and minus 0.5 mV, which confirms the differential margin in the time domain. It prints no figures from an operating point that fails the check.

The chargeamp bench holds the reset for 2 us with the CMFB on its 40 ns cycle, then runs four slots: a dark column, a full-scale column after the dark one, a full-scale column after a full-scale one with the reset held through the slot, and the same again stretched to 1 us. reset_error_uv compares the inputs at the release with the same reset held 135 ns longer.

The noise bench integrates .noise above 1 MHz, since lower frequencies are common to the release and the sample 135 ns later. Switches and bench followers are removed from each integral, and the reset switch enters as kT/C on the 3.7 pF input node, multiplied by the noise gain of 2.3.

## Results

All figures come from the schematic. The loop and startup rows are the chain's own and current. The chargeamp, chargeamp_noise and chargeamp_step figures come from the block benches' own timing (a 40 ns CMFB cycle and a bench PMOS follower), taken before the sequencer moved the reset release to slot clock 9, and have not been run again. The chargeamp_step bench is run at the crossings by `make crossings` (doc/crossings.md). doc/notes/chargeamp_layout.md gives the step, loop and startup figures of the drawn cell, on its extraction and on the schematic without the estimated loads.

| Figure | Bench | typ | slow_cold | fast_hot |
|---|---|---|---|---|
| Differential phase margin (deg) | loop | 102.2 | 103.0 | 100.5 |
| Differential loop crossover (MHz) | loop | 34.2 | 38.8 | 29.8 |
| Common-mode phase margin (deg) | loop | 91.6 | 92.7 | 90.8 |
| Common-mode loop crossover (MHz) | loop | 16.1 | 17.7 | 14.4 |
| Started | startup | 1 | 1 | 1 |
| Settling after 90% supply (us) | startup | 0.84 | 0.37 | 0.94 |
| Supply current with bench bias (uA) | chargeamp | 593 | 563 | 622 |
| Input error at reset release (uV) | chargeamp | 51.5 | 37.1 | 61.6 |
| Output within 1 mV from slot start (ns) | chargeamp | 130.6 | 129.5 | 132.5 |
| Full-scale output (V) | chargeamp | 1.033 | 1.036 | 1.030 |
| Dark output sigma, 16 samples (mV) | chargeamp | 0.043 | 0.042 | 0.042 |
| Transfer noise at output (uV rms) | chargeamp_noise | 108 | 100 | 120 |
| Reset noise at output (uV rms) | chargeamp_noise | 134 | 122 | 150 |
| Reset switch kT/C at output (uV rms) | chargeamp_noise | 109 | 100 | 119 |
| Amplifier noise total at output (uV rms) | chargeamp_noise | 204 | 186 | 226 |

The step bench gives no overshoot at any corner and a closed-loop time constant in transfer of 5.6 ns at slow_cold (6.1 ns at typ, 6.7 ns at fast_hot), against the 11 ns that the settling budget allows. The unity-gain bandwidth is about 83 MHz at slow_cold with the feedback factor of 0.44, twice the 40 MHz of the budget, because the reset phase must settle the bus step on 6 pF per side. The reset-phase loop, measured once the same way with the reset closed, crosses at 39 to 42 MHz with 86 to 88 degrees of margin.

At the crossings, run with the earlier bench follower and the 40 ns CMFB cycle, the loop and start-up still passed: fast and hot at 3.0 V gives 98.0 and 91.1 degrees and settles in 133.6 ns, and slow and cold at 3.6 V gives 102.4 degrees. Slow and hot (85 C) leaves 285 uV at the inputs at the release, because the bench follower itself is still 0.3 mV from its final bus voltage at 60 ns.

## Open points

- The input error at the release tracks the settling of the bus itself. With a faster column follower it falls, and with the follower used here it is 37 uV at slow_cold and 27 to 55 uV over 16 mismatch samples.
- The output common mode is within 3.5 mV of vref nominally, but 16 mismatch samples spread it over about plus or minus 12 mV, and the startup row is run without mismatch.
- The noise gain 2.3 and the 3.7 pF input node are fixed in the noise deck.
- The switch order at the release relies on the inverter delays inside the cell and has not been run with the level shifter.
