# Real-number model

MODEL_RUNS := $(BUILD)/model
MODEL_COMMAND := signoff sim signoff/runlad.toml model --corner tt,slow,fast -j 2 --out $(MODEL_RUNS)

.PHONY: model model-test linearity-mc

# Characterise the model at the three corners and write its committed parameter file.
# The drift rows fail while the committed file is stale, so signoff's verdict is not
# checked here; the merge takes only the sets that each run checked with the model.
model: netlists layout
	rm -rf $(MODEL_RUNS)
	-$(MODEL_COMMAND)
	tclsh meas/model_fit.tcl merge model/runlad_params.svh "make model ($(MODEL_COMMAND))" \
		"$$(git describe --always --dirty)" $(foreach corner,tt slow fast,$(MODEL_RUNS)/spec/model/$(corner))

# The fit's own tests, then Icarus and Verilator on the same test bench
model-test:
	tclsh tests/model_fit.test
	tclsh tests/model.test

# Full linearity of 300 mismatch samples through the model, outside CI; the seed starts
# a series that sign-off never sees
MC_CORNER ?= tt
MC_SEED ?= 7
MC_RUNS := $(BUILD)/linearity_mc_runs/$(MC_CORNER)

linearity-mc: netlists layout
	rm -rf $(MC_RUNS)
	signoff sim signoff/runlad.toml linearity --corner $(MC_CORNER) --samples 300 --seed $(MC_SEED) -j 8 --out $(MC_RUNS)
	tclsh model/linearity_mc.tcl $(MC_RUNS)/spec $(MC_CORNER) 8
