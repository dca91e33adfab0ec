# Decoder place and route on ihp-sg13g2

# Design, taken from the project's own mapping instead of the flow's synthesis
export DESIGN_NAME = decoder
export DESIGN_NICKNAME = decoder
export PLATFORM = ihp-sg13g2
export DECODER_FLOW := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
export SYNTH_NETLIST_FILES = $(DECODER_BUILD)/decoder_mapped.v
export SDC_FILE = $(DECODER_FLOW)/decoder.sdc

# Corners of the logic supply
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Keep every output on its flop: no port buffers
export DONT_BUFFER_PORTS = 1

# Floorplan
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.65

# Clock tree within the library's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair margins
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Fixed seed
export OR_SEED = 7
