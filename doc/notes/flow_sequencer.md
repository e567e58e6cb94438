# Sequencer place and route

flow/run_flow.sh takes midcol_seq from rtl/midcol_seq.sv to a routed sky130hd block with the kit's stock OpenROAD flow in $FLOW_HOME. Yosys reads the SystemVerilog through read_slang (SYNTH_HDL_FRONTEND = slang). The flow repairs at the slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty corners of sky130_fd_sc_hd with 0.1 ns of setup and hold margin, on a 110 um square die sized for the 56 pins. Everything runs in build/flow/, which the script empties first.

To run it, use about two minutes and two cores:

    flow/run_flow.sh

The script then runs the flow's own KLayout DRC and times the routed block with OpenSTA (flow/timing.tcl), one Liberty corner at a time, on the flow's extracted parasitics. flow/constraint.sdc sets the 100 MHz clock, 0.1 ns of uncertainty, 2 ns of input and output delay on shutter_lines and every output, and a 5% derate, early and late, on cells and nets. rst_n and hold are false paths because both pass two synchroniser stages, while the release of the synchronised reset is timed as recovery and removal.

| Figure | Value |
|---|---|
| slow_setup_ns | 3.155 |
| slow_hold_ns | 0.487 |
| fast_setup_ns | 7.132 |
| fast_hold_ns | 0.108 |
| violations | 0 |

The figures come from one run of flow/run_flow.sh on the routed layout, in 1 min 43 s. violations adds the router's DRC, the antenna checker's net violations, KLayout's DRC and OpenSTA's slew and capacitance violations at both corners. The script exits non-zero when a step fails or a figure can't be read.

The flow's own `make lvs` fails as installed, so the script leaves LVS out. OpenSTA's max_fanout_violation_count stopped openroad with signal 11 on this block, because the Liberty files set no fanout limit, so fanout is not counted.

`$PYTHON_EXE flow/plot_layout.py build/flow/results/sky130hd/midcol_seq/base/6_final.gds doc/midcol_seq_layout.png` plots the routed block.

![midcol_seq layout](../midcol_seq_layout.png)
