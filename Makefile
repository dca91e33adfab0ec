# Runlad build and checks

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK = ihp-sg13g2
BUILD = build
CELLS = ladder sw_leg sw_unit refbuf outbuf bias
BENCH_LEAVES = refbuf outbuf bias
XSCHEM = xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists layout layout-picture datasheet check meas-test generated-test signoff function supply-ramp crossings crossing-runs clean

all: function

# Schematic netlists of the leaf cells
netlists: $(foreach cell,$(CELLS),$(BUILD)/xschem/$(cell).spice) $(foreach cell,$(BENCH_LEAVES),$(BUILD)/xschem/$(cell).subckt.spice) decoder-netlist

$(BUILD)/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(BUILD)/xschem $(HOME)/.xschem
	$(XSCHEM) -o $(BUILD)/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# Leaves that the drawn core's benches load as plain subcircuits, not as cells
$(BUILD)/xschem/%.subckt.spice: $(BUILD)/xschem/%.spice
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $< > $@
	@grep -q '^\.subckt $* ' $@ || { echo "$@ holds no subcircuit $*"; exit 1; }

# Drawn core: Magic script, its wiring figures and the GDS that sign-off reads
LAYOUT_SOURCES = layout/setup.tcl layout/runlad_core.tcl layout/sw_unit.tcl layout/sw_leg.tcl layout/leg_cell.tcl layout/dvdd_detect.tcl layout/draw.sh layout/finish_gds.py xschem/ladder_table.tcl

layout: $(BUILD)/layout/runlad_core.gds

$(BUILD)/layout/runlad_core.gds: $(LAYOUT_SOURCES)
	sh layout/draw.sh $(BUILD)/layout

# Picture of the core for the documents
layout-picture: $(LAYOUT_SOURCES)
	sh layout/draw.sh $(BUILD)/layout doc/runlad_core.png

# Whole converter at typical
function: netlists
	signoff sim signoff/runlad.toml function --corner tt

# Whole converter on a 1 ms ramp of both supplies at the slow corner, outside CI
supply-ramp: netlists
	signoff sim signoff/runlad.toml supply_ramp --corner slow

# Corner crossings outside CI, two runs at a time
CROSSING_DIR = $(BUILD)/crossings
CROSSING_CONFIG = $(CROSSING_DIR)/runlad_crossings.toml
CROSSINGS = slow_125 fast_m40 fast_125_3v0 slow_m40_3v6 ss_bcs ff_wcs
CROSSING_BENCHES = switch_leg stability offset startup linearity

crossing_slow_125 = signoff/runlad.toml --corner slow --at temp=125
crossing_fast_m40 = signoff/runlad.toml --corner fast --at temp=-40
crossing_fast_125_3v0 = signoff/runlad.toml --corner fast --at vdd=3.0
crossing_slow_m40_3v6 = signoff/runlad.toml --corner slow --at vdd=3.6
crossing_ss_bcs = $(CROSSING_CONFIG) --corner ss_bcs
crossing_ff_wcs = $(CROSSING_CONFIG) --corner ff_wcs

# Leave the mismatch samples out, so these two run nominal only
options_linearity = --samples 0
options_offset = --samples 0

# Start the supply crossings and the long runs first
FIRST_RUNS = switch_leg_slow_m40_3v6 function_fast_125_3v0 stability_fast_125_3v0 function_slow_m40_3v6
CROSSING_RUNS = $(FIRST_RUNS) \
	$(filter-out $(FIRST_RUNS),$(foreach bench,$(CROSSING_BENCHES),$(foreach crossing,$(CROSSINGS),$(bench)_$(crossing))))

crossings: netlists
	$(MAKE) -j2 crossing-runs
	tclsh meas/crossings_table.tcl $(CROSSING_DIR) $(CROSSING_RUNS) > $(CROSSING_DIR)/crossings.md

crossing-runs: $(foreach run,$(CROSSING_RUNS),$(CROSSING_DIR)/$(run).log)

# Copy the configuration with the swapped passive corners added; the locked limits stay included as they are
$(CROSSING_CONFIG): signoff/runlad.toml benches/crossing_corners.toml
	@mkdir -p $(CROSSING_DIR)
	cat $^ > $@

# Record each run's exit status and go on, so that one failed run does not stop the others
define crossing_run
$(CROSSING_DIR)/$(1)_$(2).log: | $(CROSSING_CONFIG)
	@echo "crossing $(1) $(2)"
	signoff sim $(crossing_$(2)) $(1) $(options_$(1)) --out $(CROSSING_DIR)/$(1)_$(2) > $$@.part 2>&1; echo "exit $$$$?" >> $$@.part
	mv $$@.part $$@
endef
$(foreach bench,$(CROSSING_BENCHES) function,$(foreach crossing,$(CROSSINGS),$(eval $(call crossing_run,$(bench),$(crossing)))))

# Own tests, then sign-off on every configuration
check: meas-test generated-test model-test flow-test gradient-test signoff

meas-test:
	tclsh tests/meas.test

# Committed schematics equal what their writers type out now
generated-test:
	@rm -rf $(BUILD)/generated && mkdir -p $(BUILD)/generated
	tclsh xschem/ladder_gen.tcl > $(BUILD)/generated/ladder.sch
	@for file in ladder.sch; do \
		cmp -s $(BUILD)/generated/$$file xschem/$$file || { echo "xschem/$$file differs from its writer's output"; exit 1; }; \
	done
	tclsh benches/code_sweep_gen.tcl 0.1 xdut.xcore.xswitch _ > $(BUILD)/generated/code_sweep.spice
	tclsh benches/code_sweep_gen.tcl 0.1 xcore.xswitch _ > $(BUILD)/generated/code_sweep_loops.spice
	@for file in code_sweep.spice code_sweep_loops.spice; do \
		cmp -s $(BUILD)/generated/$$file benches/$$file || { echo "benches/$$file differs from its writer's output"; exit 1; }; \
	done
	@echo "generated files: 3 passed, 0 failed"

# Run the configurations side by side, since the core's checks leave most cores idle
signoff: netlists layout
	@pids=""; for config in $(CONFIGS); do \
		log=$(BUILD)/$$(basename $$config .toml).signoff.log; \
		echo "signoff run $$config (log in $$log)"; \
		signoff run $$config > $$log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		cat $(BUILD)/$$(basename $$config .toml).signoff.log; \
	done; \
	exit $$status

# Datasheet plots from the records of the last make signoff
DATASHEET_RUN ?= $(BUILD)/signoff/runlad/spec
datasheet:
	tclsh doc/datasheet_plots.tcl $(DATASHEET_RUN) doc/plots

clean:
	rm -rf $(BUILD)

include flow/decoder.mk
include model/model.mk
include benches/gradient.mk
