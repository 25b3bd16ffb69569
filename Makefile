# Phelio build targets

BUILD := build
NGSPICE := ngspice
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

.PHONY: all cosim layout rules layout-png sim test unit signoff crossings

all: cosim layout

cosim: $(COSIM_LIB)

# vlnggen names the library after its first .v argument and works in the current folder, so the
# wrapper goes first and the build runs inside COSIM_DIR. ngspice exits 0 even when vlnggen
# fails, so the old library is removed first and its absence fails the build.
$(COSIM_LIB): $(COSIM_SOURCES) Makefile
	mkdir -p $(COSIM_DIR)
	rm -rf $(COSIM_LIB) $(COSIM_DIR)/$(COSIM_TOP)_obj_dir
	cd $(COSIM_DIR) && $(NGSPICE) vlnggen -- $(VERILATOR_FLAGS) $(abspath $(COSIM_SOURCES))
	test -f $(COSIM_LIB)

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

# main job: the whole circuit at typical, powered up and running its self-test
sim: all
	$(SIGNOFF) sim signoff/phelio.toml powerup --corner $(CORNER)
	$(SIGNOFF) sim signoff/phelio.toml selftest --corner $(CORNER)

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
