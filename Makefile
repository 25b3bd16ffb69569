# Phelio build targets

BUILD := build
NGSPICE := ngspice
OPENVAF := openvaf
SIGNOFF := signoff
CORNER := tt_1v20_27c
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# sequencer co-simulation library for d_cosim
COSIM_DIR := $(BUILD)/cosim
COSIM_TOP := phelio_seq_cosim
COSIM_SOURCES := rtl/$(COSIM_TOP).v rtl/phelio_seq.sv
COSIM_LIB := $(COSIM_DIR)/$(COSIM_TOP).so
VERILATOR_FLAGS := --top-module $(COSIM_TOP) -Wall

CONFIGS := $(sort $(wildcard signoff/*.toml))
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all cosim layout model rules layout-png plots datasheet-table sim test unit signoff crossings logic-bench flow-bench

all: cosim layout model

cosim: $(COSIM_LIB)

# vlnggen names the library after its first .v argument and works in the current folder, so the
# wrapper goes first and the build runs inside COSIM_DIR. ngspice exits 0 even when vlnggen
# fails, so the old library is removed first and its absence fails the build.
$(COSIM_LIB): $(COSIM_SOURCES) Makefile
	mkdir -p $(COSIM_DIR)
	rm -rf $(COSIM_LIB) $(COSIM_DIR)/$(COSIM_TOP)_obj_dir
	cd $(COSIM_DIR) && $(NGSPICE) vlnggen -- $(VERILATOR_FLAGS) $(abspath $(COSIM_SOURCES))
	test -f $(COSIM_LIB)

# sequencer testbench and reset test in Icarus, printing the logic bench's two figures. A run
# counts only when its log ends with the testbench's own end line, because a testbench stopped by
# its watchdog or an early $finish leaves vvp exiting 0.
LOGIC_DIR := $(BUILD)/logic
LOGIC_RTL := rtl/phelio_seq.sv
LOGIC_TB := tb/phelio_seq_tb.sv
LOGIC_MODEL := tb/phelio_flags_model.sv
LOGIC_RESET_TB := tb/phelio_seq_reset_tb.sv
IVERILOG := iverilog -g2012
VVP := vvp -n

logic-bench:
	@mkdir -p $(LOGIC_DIR)
	@rm -f $(LOGIC_DIR)/seq_tb.vvp $(LOGIC_DIR)/seq_tb.log $(LOGIC_DIR)/reset_tb.vvp $(LOGIC_DIR)/reset_tb.log
	@$(IVERILOG) -s phelio_seq_tb -o $(LOGIC_DIR)/seq_tb.vvp $(LOGIC_RTL) $(LOGIC_MODEL) $(LOGIC_TB)
	@$(IVERILOG) -s phelio_seq_reset_tb -o $(LOGIC_DIR)/reset_tb.vvp $(LOGIC_RTL) $(LOGIC_RESET_TB)
	@$(VVP) $(LOGIC_DIR)/seq_tb.vvp >$(LOGIC_DIR)/seq_tb.log 2>&1 \
		|| { cat $(LOGIC_DIR)/seq_tb.log >&2; echo "phelio_seq_tb: vvp failed" >&2; exit 1; }
	@$(VVP) $(LOGIC_DIR)/reset_tb.vvp >$(LOGIC_DIR)/reset_tb.log 2>&1 \
		|| { cat $(LOGIC_DIR)/reset_tb.log >&2; echo "phelio_seq_reset_tb: vvp failed" >&2; exit 1; }
	@tail -n 1 $(LOGIC_DIR)/seq_tb.log | grep -qx 'end of phelio_seq_tb' \
		|| { cat $(LOGIC_DIR)/seq_tb.log >&2; echo "phelio_seq_tb did not reach its end" >&2; exit 1; }
	@tail -n 1 $(LOGIC_DIR)/reset_tb.log | grep -qx 'end of phelio_seq_reset_tb' \
		|| { cat $(LOGIC_DIR)/reset_tb.log >&2; echo "phelio_seq_reset_tb did not reach its end" >&2; exit 1; }
	@test "$$(grep -c ' = ' $(LOGIC_DIR)/seq_tb.log)" = 1 \
		&& grep -qx 'failures = [0-9][0-9]*' $(LOGIC_DIR)/seq_tb.log \
		|| { cat $(LOGIC_DIR)/seq_tb.log >&2; echo "phelio_seq_tb: no single failures line" >&2; exit 1; }
	@test "$$(grep -c ' = ' $(LOGIC_DIR)/reset_tb.log)" = 1 \
		&& grep -qx 'unknown_outputs = [0-9][0-9]*' $(LOGIC_DIR)/reset_tb.log \
		|| { cat $(LOGIC_DIR)/reset_tb.log >&2; echo "phelio_seq_reset_tb: no single unknown_outputs line" >&2; exit 1; }
	@cat $(LOGIC_DIR)/seq_tb.log $(LOGIC_DIR)/reset_tb.log | grep -v '^end of '

# behavioural model for ngspice
MODEL_OSDI := $(BUILD)/model/phelio_ldo.osdi

model: $(MODEL_OSDI)

$(MODEL_OSDI): model/phelio_ldo.va Makefile
	mkdir -p $(BUILD)/model
	rm -f $(MODEL_OSDI)
	$(OPENVAF) $< -o $(MODEL_OSDI)
	test -f $(MODEL_OSDI)

# drawn core: Magic writes the GDS, then the rhigh layers that it leaves out are added
LAYOUT_GDS := $(BUILD)/gds/phelio_core.gds
LAYOUT_SOURCES := $(wildcard layout/*.tcl)

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): $(LAYOUT_SOURCES) layout/rhigh_marks.py Makefile
	mkdir -p $(BUILD)/gds
	rm -f $(LAYOUT_GDS) $(BUILD)/gds/*.mag
	cd $(BUILD)/gds && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/phelio_core.tcl) \
		</dev/null >magic.log 2>&1 || { tail -n 20 magic.log; exit 1; }
	test -s $(LAYOUT_GDS)
	grep "^pass strap\|^core bus" $(BUILD)/gds/magic.log
	$(PYTHON_EXE) layout/rhigh_marks.py $(LAYOUT_GDS)

# our own measurement of LU.b and wide-metal spacing on the drawn core
rules: $(LAYOUT_GDS)
	$(PYTHON_EXE) layout/rules.py $(LAYOUT_GDS) phelio_core

# picture of the core for the docs, committed with its generator
layout-png: $(LAYOUT_GDS)
	$(PYTHON_EXE) layout/picture.py $(LAYOUT_GDS) doc/phelio_core_layout.png

# the datasheet's curves in doc/plots, from signoff sim runs at typical and the corners; needs gnuplot
plots: all
	command -v gnuplot >/dev/null || { echo "plots need gnuplot (Debian: gnuplot-nox)" >&2; exit 1; }
	tclsh doc/plots.tcl

# the sequencer through the kit's ORFS flow, printing the flow bench's figures
flow-bench:
	tclsh flow/run.tcl

# the datasheet's tables from the last signoff run of signoff/phelio.toml; RUN names that run
datasheet-table:
	test -n "$(RUN)" || { echo 'name the run: make datasheet-table RUN="..."' >&2; exit 1; }
	tclsh doc/datasheet_table.tcl $(BUILD)/signoff/phelio/spec "$(RUN)"

# main job: the whole circuit at typical, powered up and running its self-test. The build is
# inside the timed part, so a clean clone reports the whole job.
sim:
	@started=$$(date +%s); status=0; \
	$(MAKE) --no-print-directory all \
		&& $(SIGNOFF) sim signoff/phelio.toml powerup selftest --corner $(CORNER) || status=$$?; \
	elapsed=$$(( $$(date +%s) - started )); \
	echo "make sim took $$((elapsed / 60)) min $$((elapsed % 60)) s"; \
	exit $$status

# measurement code tests
unit:
	PYTHON_EXE=$(PYTHON_EXE) tclsh tests/run.tcl

# every configuration, whole, then what is still open
signoff: all
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
		$(SIGNOFF) run $$config || status=1; \
	done; \
	echo "--- signoff/pending"; cat signoff/pending; \
	exit $$status

test: all unit rules signoff

# each block's shortest bench once at the crossings of the specified ranges, outside CI; writes
# doc/crossings.rst
crossings: all
	tclsh doc/crossings.tcl
