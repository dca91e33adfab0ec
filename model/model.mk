# Real-number model

MODEL_RUNS := $(BUILD)/model
MODEL_COMMAND := signoff sim signoff/runlad.toml model --corner tt,slow,fast -j 2 --out $(MODEL_RUNS)

.PHONY: model model-test

# Characterise the model at the three corners and write its committed parameter file.
# The drift rows fail while the committed file is stale, so signoff's verdict is not
# checked here; the merge takes only the sets that each run checked with the model.
model: netlists layout
	rm -rf $(MODEL_RUNS)
	-$(MODEL_COMMAND)
	tclsh meas/model_fit.tcl merge model/runlad_params.svh "make model ($(MODEL_COMMAND))" \
		"$$(git describe --always --dirty)" $(foreach corner,tt slow fast,$(MODEL_RUNS)/spec/model/$(corner))

# Icarus and Verilator on the same test bench
model-test:
	tclsh tests/model.test
