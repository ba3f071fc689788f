# ------------------------------------------------------------------------------
# Makefile
# Builds, tests and signs off the Biaxel channel and its variant
# ------------------------------------------------------------------------------

BUILD          := build
COSIM          := $(BUILD)/sequencer_cosim.so $(BUILD)/sequencer_quad_cosim.so
LAYOUT         := $(BUILD)/gds/ctia_core.gds
# Longest runs first: the variant's whole-transient benches, then the
# channel's many benches, then the drawn core alone.
CONFIGS        := signoff/quad.toml signoff/biaxel.toml signoff/ctia_core.toml
# The cores are shared out rather than each configuration taking all of them.
# With three configurations on every core, each ngspice run took about a fifth
# more CPU time than beside a few others. The variant's eight long runs take
# two waves on half the cores, the channel's many shorter ones the rest, and
# the drawn core one.
CORES          := $(shell nproc)
JOBS_quad      := $(shell echo $$(( ($(CORES) + 1) / 2 )))
JOBS_biaxel    := $(shell echo $$(( $(CORES) / 2 + 1 )))
JOBS_ctia_core := 1
ALL_CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# The kit's PCell library writes its preprocessed modules under one fixed
# name in the temporary folder and deletes them after loading, so two KLayout
# runs at once (fault builds run side by side) must each have their own.
KLAYOUT_TMP    := $(abspath $(BUILD))/tmp/klayout
KLAYOUT        := TMPDIR=$(KLAYOUT_TMP) KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: build layout channel quad test signoff cost crossings startup plots records long clean

build: $(COSIM) layout

# vlnggen names the library after the first .v file, so each wrapper goes
# first, and each library is built in a folder of its own.
$(BUILD)/%_cosim.so: rtl/%_cosim.v rtl/sequencer.sv
	mkdir -p $(BUILD)/cosim/$*
	rm -rf $(BUILD)/cosim/$*/*
	cd $(BUILD)/cosim/$* && ngspice vlnggen $(abspath $^) > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	test -f $(BUILD)/cosim/$*/$*_cosim.so || { cat $(BUILD)/cosim/$*/vlnggen.log; exit 1; }
	cp $(BUILD)/cosim/$*/$*_cosim.so $@

# Always redrawn, because it takes seconds and a patched copy of the script
# must never keep an older GDS.
layout:
	rm -f $(LAYOUT)
	mkdir -p $(KLAYOUT_TMP)
	$(KLAYOUT) -r layout/ctia_core.py
	test -s $(LAYOUT)

channel: build
	signoff sim signoff/biaxel.toml channel --corner tt

quad: build
	signoff sim signoff/quad.toml quad --corner tt

test: build
	python3 -m pytest -q tests
	$(MAKE) signoff

# The configurations run side by side, each with its own log, which is
# printed once all have ended.
signoff: build
	@missing="$(filter-out $(CONFIGS),$(ALL_CONFIGS))"; \
	if [ -n "$$missing" ]; then echo "configuration not in CONFIGS: $$missing"; exit 1; fi
	mkdir -p $(BUILD)/logs
	@status=0; pids=""; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		case $$name in quad) jobs=$(JOBS_quad) ;; biaxel) jobs=$(JOBS_biaxel) ;; *) jobs=$(JOBS_ctia_core) ;; esac; \
		signoff run -j $$jobs $$config > $(BUILD)/logs/$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do echo "==== $$config"; cat $(BUILD)/logs/$$(basename $$config .toml).log; done; \
	exit $$status

# The CPU time of every run folder of the sign-off, the faults' copies
# included, polled once a second while the CI tests run.
COST := $(BUILD)/cost

cost: build
	mkdir -p $(COST)
	python3 -m biaxel.cpu_time watch $(COST)/watch.tsv $(CURDIR) /var/tmp & watcher=$$!; \
	$(MAKE) test; status=$$?; kill $$watcher; \
	python3 -m biaxel.cpu_time table $(COST)/watch.tsv --corners tt,ss_cold,ss_hot,ff_hot || exit 1; \
	exit $$status

# Outside CI: the shortest benches of each block at the crossings of the
# ranges, and the channel at the two slow crossings, where SHO's headroom binds.
CROSSINGS       := signoff/crossings/crossings.toml
CROSSING_BLOCKS := ss_cold_3v6,ff_hot_3v0,ff_cold_3v6,ss_hot_bcs,tt_bcs,tt_wcs

crossings: build
	signoff sim $(CROSSINGS) ctia_loop reset buffer_loop buffer_step lvlshift bias \
		--corner $(CROSSING_BLOCKS) -j 6 --out $(BUILD)/crossings/blocks
	signoff sim $(CROSSINGS) channel --corner ss_cold_3v6,ss_hot_bcs -j 2 --out $(BUILD)/crossings/channel

# Outside CI: both variants powered up at the four corners, with the
# configuration's own time-step control and with the testbenches' settings.
STARTUP_CORNERS := tt,ss_cold,ss_hot,ff_hot

startup: build
	signoff sim signoff/startup/startup.toml startup --corner $(STARTUP_CORNERS) \
		--at settings=0,1 -j 4 --out $(BUILD)/startup/channel
	signoff sim signoff/startup/quad_startup.toml quad_startup --corner $(STARTUP_CORNERS) \
		--at settings=0,1 -j 4 --out $(BUILD)/startup/quad

plots: build
	mkdir -p $(KLAYOUT_TMP)
	$(KLAYOUT) -r layout/ctia_core_plot.py
	python3 -m biaxel.plots build/signoff/biaxel/spec/channel/* --quad build/signoff/quad/spec/quad/tt

# Outside CI: the model with the parameters of each corner, for the
# datasheet's linearity and dynamic-range records.
records: build
	signoff sim signoff/biaxel.toml model --corner tt,ss_cold,ss_hot,ff_hot -j 4 --out $(BUILD)/records
	python3 -m biaxel.records $(BUILD)/records/spec/model doc/records.rst doc/plots

# Outside CI: a dark and a lit frame of 6.5 ms each, hours of one core a corner.
long: build
	signoff sim signoff/long/long_frame.toml long_frame --corner tt,ff_hot -j 2 --out $(BUILD)/long

clean:
	rm -rf $(BUILD)
