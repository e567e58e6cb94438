# midcol build and checks

SHELL := /bin/bash
PYTHON ?= python3
PYTHON_EXE ?= python3
SEED ?= 1
CORNERS := typ slow_cold fast_hot
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/midcol_*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/netlist/%.spice,$(SCHEMATICS))
RTL := rtl/midcol_seq.sv
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlist cosim seq flow typ corners mc layout core pex png crossings bright model ptc datasheet unit test clean

all: netlist cosim layout

netlist: $(NETLISTS)

# Netlist each leaf cell as a subcircuit
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	@echo "netlist $*"
	@rm -f $@
	@xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o build/netlist -N $*.spice $< > build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist $*: no subcircuit written"; cat build/netlist/$*.log; rm -f $@; exit 1; }

# Compile the sequencer for d_cosim
cosim: build/seq/midcol_seq_cosim.vvp

build/seq/midcol_seq_cosim.vvp: $(RTL) rtl/midcol_seq_cosim.sv
	@mkdir -p build/seq
	@echo "compile sequencer for d_cosim"
	@iverilog -g2012 -Wall -o $@ $^

# Run the sequencer's testbenches, then the dark read at typ through d_cosim
seq: netlist cosim layout
	@tb/run_seq.sh
	@grep -q '^failures = 0$$' build/seq/midcol_seq_tb.log
	@grep -q '^unknown_outputs = 0$$' build/seq/midcol_seq_reset_tb.log
	signoff sim signoff/midcol.toml fpn --corner typ --samples 0 -j 1 --out build/seq/fpn

# Place and route the sequencer, then plot it
flow:
	@flow/run_flow.sh
	@$(PYTHON_EXE) flow/plot_layout.py build/flow/results/sky130hd/midcol_seq/base/6_final.gds doc/midcol_seq_layout.png

# Read the ramp at typ, then at every corner
typ: all
	signoff sim signoff/midcol.toml read --corner typ

corners: all
	@for corner in $(CORNERS); do signoff sim signoff/midcol.toml read --corner $$corner || exit 1; done

# Repeat the dark read over the mismatch samples, and the ramp at every corner
mc: all
	@echo "mismatch samples, draw $(SEED)"
	@for corner in $(CORNERS); do signoff sim signoff/midcol.toml fpn --corner $$corner --samples 40 --seed $(SEED) || exit 1; done
	@$(MAKE) --no-print-directory corners

# Parameterise the real-number model at typ, for make ptc
model: all
	@mkdir -p build/model
	signoff sim signoff/midcol.toml model --corner typ -j 1 --out build/model/run
	@cp build/model/run/spec/model/typ/model_params.txt build/model/params_typ.txt
	@echo "model: parameters in build/model/params_typ.txt"

build/model/params_typ.txt:
	@$(MAKE) --no-print-directory model

# Recover the conversion gain from 64 Poisson frames through the model
ptc: build/model/params_typ.txt
	$(PYTHON) model/ptc.py --params build/model/params_typ.txt --work build/ptc

# Write the datasheet's tables and plots from the sign-off runs
DATASHEET_RUN ?= build/signoff/midcol
DATASHEET_VALUES ?= $(patsubst signoff/%.toml,build/signoff/%/spec/values.csv,$(CONFIGS))
PTC_RUN ?= build/ptc

datasheet:
	signoff sim signoff/midcol.toml leak --corner typ --at temp=-20,0,27,40,60,70,85 -j 1 --out build/datasheet/leak_temp
	signoff sim signoff/midcol.toml leak --corner fast_hot --at vdd=3.0 -j 1 --out build/datasheet/leak_3v0
	$(PYTHON) doc/datasheet.py $(foreach values,$(DATASHEET_VALUES),--values $(values)) \
		--read $(DATASHEET_RUN) --settle $(DATASHEET_RUN) --noise $(DATASHEET_RUN) --power $(DATASHEET_RUN) \
		--leak $(DATASHEET_RUN) --leak build/datasheet/leak_temp --leak build/datasheet/leak_3v0 --ptc $(PTC_RUN)

# Draw every cell that has a layout script, and check it with Magic's full rules
LAYOUT_SCRIPTS := $(wildcard layout/midcol_*.tcl)
LAYOUT_CELLS := $(patsubst layout/%.tcl,%,$(LAYOUT_SCRIPTS))
LAYOUTS := $(patsubst %,build/layout/%.gds,$(LAYOUT_CELLS))

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl build/netlist/%.spice
	@mkdir -p build/layout
	@echo "draw $*"
	@rm -f $@
	@magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 \
		|| { sed -n '/^drc errors/,$$p' build/layout/$*.log; echo "$*: drawing or DRC failed"; exit 1; }
	@grep "^$*:\|^drc errors" build/layout/$*.log
	@test -s $@ || { echo "$*: no GDS written"; exit 1; }

# Draw the column processor alone
core: build/layout/midcol_colproc.gds

# Netlist the core's schematic with both of its leaf cells
build/netlist/midcol_colproc.spice: build/netlist/midcol_sh.spice build/netlist/midcol_dds.spice spice/midcol_colproc.spice
	@cat $^ > $@

# Extract the core, run its own bench, then the chain benches on the extraction
pex: core all
	signoff extract signoff/colproc.toml midcol_colproc
	@for corner in $(CORNERS); do signoff sim signoff/colproc.toml core --corner $$corner || exit 1; done
	@for corner in $(CORNERS); do signoff sim signoff/midcol.toml read --corner $$corner || exit 1; done
	signoff sim signoff/midcol.toml fpn --corner typ
	signoff sim signoff/midcol.toml settle --corner slow_cold

# Read the overexposed and bright columns on the extracted core
bright: all
	signoff sim signoff/midcol.toml bright --corner slow_cold,fast_hot --at vdd=3.0 -j 2

# Plot every drawn cell into doc/
png: layout
	@for cell in $(LAYOUT_CELLS); do \
		$(PYTHON_EXE) layout/plot_layout.py build/layout/$$cell.gds doc/$$cell.png || exit 1; \
	done

# Run the block benches and the read bench once at the corner crossings, and record them
CROSSINGS := slow_cold_3v6,fast_hot_3v0,ss_rc_low,ff_rc_high
# The column processor's own bench probes its devices by schematic name
CROSSINGS_SCHEMATIC := colproc
CROSSING_FIGURES := \
	levelshift:delay_rise_ns,delay_fall_ns,far_delay_ns,rise_ns,fall_ns \
	column:settle_shs_ns,shs_error_mv \
	colproc:a_sf,gain_col_to_bus,colproc_inl_pct,dark_out_mv \
	colproc_switch:samp_r_max_kohm,crowbar_r_max_kohm,sel_r_max_kohm,mirror_vsd_min \
	chargeamp_step:step_overshoot_pct,step_tau_ns \
	loop:pm_deg,cm_pm_deg,ocm_error_mv \
	startup:started,settle_us \
	leak:dark_fa,node_ff,max_lines \
	noise:input_uv \
	read:ramp_ok,gain,inl_pct

crossings: all
	@mkdir -p build/crossings
	@status=0; for entry in $(CROSSING_FIGURES); do \
		bench=$${entry%%:*}; \
		echo "crossings: $$bench"; \
		netlist=; case " $(CROSSINGS_SCHEMATIC) " in *" $$bench "*) netlist=--schematic;; esac; \
		signoff sim benches/crossings.toml $$bench --corner $(CROSSINGS) -j 4 $$netlist --out build/crossings/$$bench \
			> build/crossings/$$bench.log 2>&1 || { echo "crossings: $$bench missed a row or failed"; status=1; }; \
	done; \
	$(PYTHON) benches/crossings_table.py $(foreach entry,$(CROSSING_FIGURES),build/crossings/$(firstword $(subst :, ,$(entry))).log $(lastword $(subst :, ,$(entry)))) \
		> build/crossings/table.md || exit 1; \
	echo "crossings: table in build/crossings/table.md"; exit $$status

# Test the project's own measurements
unit:
	@echo "measurement tests"
	@$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

# Sign off the channel on all cores, and the drawn blocks beside it on two
# more, each into a log that is printed whole when its run ends
BLOCK_CONFIGS := $(filter-out signoff/midcol.toml,$(CONFIGS))

test: all unit seq
	@mkdir -p build/ci
	@echo "signoff run signoff/midcol.toml, and the block configurations beside it"
	@status=0; \
	signoff run signoff/midcol.toml > build/ci/midcol.log 2>&1 & channel=$$!; \
	for config in $(BLOCK_CONFIGS); do \
		name=$$(basename $$config .toml); \
		signoff run $$config -j 2 > build/ci/$$name.log 2>&1 || status=1; \
	done; \
	wait $$channel || status=1; \
	for config in $(BLOCK_CONFIGS) signoff/midcol.toml; do \
		name=$$(basename $$config .toml); \
		echo "signoff run $$config"; cat build/ci/$$name.log; \
	done; \
	echo "Pending items (signoff/pending):"; \
	if [ -s signoff/pending ]; then cat signoff/pending; else echo "none"; fi; \
	exit $$status

clean:
	rm -rf build
