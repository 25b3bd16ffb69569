# Phelio build targets

BUILD := build
NGSPICE := ngspice
SIGNOFF := signoff
CORNER := tt_1v20_27c

# sequencer co-simulation library for d_cosim
COSIM_DIR := $(BUILD)/cosim
COSIM_TOP := phelio_seq_cosim
COSIM_SOURCES := rtl/$(COSIM_TOP).v rtl/phelio_seq.sv
COSIM_LIB := $(COSIM_DIR)/$(COSIM_TOP).so
VERILATOR_FLAGS := --top-module $(COSIM_TOP) -Wall

CONFIGS := $(sort $(wildcard signoff/*.toml))
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all cosim sim test unit signoff

all: cosim

cosim: $(COSIM_LIB)

# vlnggen names the library after its first .v argument and works in the current folder, so the
# wrapper goes first and the build runs inside COSIM_DIR. ngspice exits 0 even when vlnggen
# fails, so the old library is removed first and its absence fails the build.
$(COSIM_LIB): $(COSIM_SOURCES) Makefile
	mkdir -p $(COSIM_DIR)
	rm -rf $(COSIM_LIB) $(COSIM_DIR)/$(COSIM_TOP)_obj_dir
	cd $(COSIM_DIR) && $(NGSPICE) vlnggen -- $(VERILATOR_FLAGS) $(abspath $(COSIM_SOURCES))
	test -f $(COSIM_LIB)

# main job: the whole circuit at typical, powered up and running its self-test
sim: all
	$(SIGNOFF) sim signoff/phelio.toml powerup --corner $(CORNER)
	$(SIGNOFF) sim signoff/phelio.toml selftest --corner $(CORNER)

# measurement code tests
unit:
	tclsh tests/run.tcl

# every configuration, whole, then what is still open
signoff: all
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
		$(SIGNOFF) run $$config || status=1; \
	done; \
	echo "--- signoff/pending"; cat signoff/pending; \
	exit $$status

test: all unit signoff
