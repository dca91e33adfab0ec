# Decoder netlist

DECODER_NETLIST := $(BUILD)/decoder/decoder.spice
DECODER_SOURCES := rtl/decoder.sv flow/decoder_synth.tcl flow/stdcell_stubs.tcl flow/decoder_setflop_map.v

.PHONY: decoder-netlist
decoder-netlist: $(DECODER_NETLIST)

# Synthesise the decoder onto the sg13g2 cells
$(DECODER_NETLIST): $(DECODER_SOURCES)
	mkdir -p $(BUILD)/decoder
	TMPDIR=/tmp BUILD=$(BUILD) PDK_ROOT=$(PDK_ROOT) yosys -q -l $(BUILD)/decoder/yosys.log -c flow/decoder_synth.tcl
