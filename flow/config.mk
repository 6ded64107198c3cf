export DESIGN_NAME     = rx_logic
export DESIGN_NICKNAME = rx_logic
export PLATFORM        = ihp-sg13g2

# SOURCES
# rx_logic.tcl passes the RTL snapshot and this folder, so one run sees one consistent RTL.
export VERILOG_FILES      = $(sort $(wildcard $(RX_LOGIC_RTL)/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(RX_LOGIC_FLOW)/rx_logic.sdc

# CORNERS
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(RX_LOGIC_FLOW)/make_tracks.tcl
export FASTROUTE_TCL    = $(RX_LOGIC_FLOW)/fastroute.tcl

# PORTS
# An output buffer on clk100 would sit between the divider and the tree, and CTS skips a net that
# already holds a buffer, so the ports are left unbuffered. The inputs come from buf_4 drivers.
export DONT_BUFFER_PORTS = 1

# A site of room on each side of every cell leaves the router a way into crowded pins.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# TIMING REPAIR
# The last-gasp pass is skipped to bound the run time.
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100
export SKIP_LAST_GASP    = 1

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# FILL
# Decap cells placed after routing break the spacing rules, so only plain fill is used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
