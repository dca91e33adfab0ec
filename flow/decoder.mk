# Decoder netlist

DECODER_NETLIST := $(BUILD)/decoder/decoder.spice
DECODER_MAPPED := $(BUILD)/decoder/decoder_mapped.v
DECODER_ROUTED := $(BUILD)/decoder/decoder_routed.v
DECODER_STAMP := $(BUILD)/decoder/flow_stamp.txt
DECODER_SYNTH_SOURCES := rtl/decoder.sv flow/decoder_kit.tcl flow/decoder_synth.tcl flow/decoder_checks.tcl flow/stdcell_stubs.tcl flow/decoder_setflop_map.v
DECODER_FLOW_SOURCES := flow/decoder_flow.tcl flow/decoder_config.mk flow/decoder.sdc flow/decoder_sta.tcl flow/flow_reports.tcl

.PHONY: decoder-netlist flow-test
decoder-netlist: $(DECODER_STAMP)

# Synthesise the decoder onto the sg13g2 cells
$(DECODER_MAPPED): $(DECODER_SYNTH_SOURCES)
	mkdir -p $(BUILD)/decoder
	TMPDIR=/tmp BUILD=$(BUILD) PDK_ROOT=$(PDK_ROOT) yosys -q -l $(BUILD)/decoder/yosys.log -c flow/decoder_synth.tcl

# Place and route it with the stock flow, two cores
$(DECODER_ROUTED): $(DECODER_MAPPED) $(DECODER_FLOW_SOURCES)
	BUILD=$(BUILD) tclsh flow/decoder_flow.tcl build

# Write the routed netlist as the subcircuit that the converter's benches simulate
$(DECODER_NETLIST): $(DECODER_ROUTED) flow/decoder_kit.tcl flow/decoder_spice.tcl
	TMPDIR=/tmp BUILD=$(BUILD) PDK_ROOT=$(PDK_ROOT) ROUTED_NETLIST=$(DECODER_ROUTED) yosys -q -l $(BUILD)/decoder/yosys_spice.log -c flow/decoder_spice.tcl

# Record the sources and products of this build, which the flow bench compares
$(DECODER_STAMP): $(DECODER_NETLIST)
	BUILD=$(BUILD) tclsh flow/decoder_flow.tcl stamp

# Tests of the flow's report counts
flow-test:
	tclsh tests/flow.test
