# Photon counters on the stock IHP SG13G2 flow
export DESIGN_NAME = photon_counters
export DESIGN_NICKNAME = photon_counters
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(COUNTER_ROOT)/rtl/photon_counters.sv
export SDC_FILE = $(COUNTER_SDC)

# repair at both Liberty corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55

# Keep clock tree leaves and the root within the kit's fanout limit of 8.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Tracks on the cells' grid and a lighter layer adjustment cut the routing time.
export MAKE_TRACKS = $(COUNTER_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(COUNTER_ROOT)/flow/fastroute.tcl
