# ------------------------------------------------------------------------------
# Makefile
# Builds, tests and signs off the Biaxel channel
# ------------------------------------------------------------------------------

SIGNOFF_CONFIG := signoff/biaxel.toml
BUILD          := build
COSIM          := $(BUILD)/sequencer_cosim.so
RTL            := rtl/sequencer_cosim.v rtl/sequencer.sv
CONFIGS        := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: build channel test signoff clean

build: $(COSIM)

# vlnggen names the library after the first .v file, so the wrapper goes first.
$(COSIM): $(RTL)
	mkdir -p $(BUILD)/cosim
	rm -rf $(BUILD)/cosim/*
	cd $(BUILD)/cosim && ngspice vlnggen $(abspath $(RTL)) > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	test -f $(BUILD)/cosim/sequencer_cosim.so || { cat $(BUILD)/cosim/vlnggen.log; exit 1; }
	cp $(BUILD)/cosim/sequencer_cosim.so $@

channel: build
	signoff sim $(SIGNOFF_CONFIG) channel --corner tt

test: build
	python3 -m pytest -q tests
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

signoff: build
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf $(BUILD)
