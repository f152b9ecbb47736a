# ---------------------------------------------------------------------------
# config.mk    SAR logic on the stock sky130hd flow
# ---------------------------------------------------------------------------

FLOW_CONFIG_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
LIBERTY_DIR     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---------------------------------------------------------------------------
# Design
# ---------------------------------------------------------------------------

export DESIGN_NAME        = sar_logic
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(FLOW_CONFIG_DIR)/../rtl/sar_logic.sv
export SDC_FILE           = $(FLOW_CONFIG_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---------------------------------------------------------------------------
# Floorplan and placement
# ---------------------------------------------------------------------------

export DIE_AREA      = 0 0 90 90
export CORE_AREA     = 10 10 80 80
export PLACE_DENSITY = 0.55

# buffer_ports picks clkdlybuf4s15_1 by default, which takes 0.7 ns of the
# dac bits' 3 ns at the slow corner.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# A conb_1 beside some cells breaks npc.2: pad every cell by one site.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# ---------------------------------------------------------------------------
# Repair and routing
# ---------------------------------------------------------------------------

export HOLD_SLACK_MARGIN = 0.10
export NUM_CORES         = 1
export OR_SEED           = 7
