# lilpamrx logic (rx_top) on the kit's stock OpenROAD flow.
FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)

export DESIGN_NAME     = rx_top
export DESIGN_NICKNAME = lilpamrx
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(addprefix $(RTL_DIR)/,rx_retime.sv rx_gray.sv rx_prbs.sv rx_datapath.sv \
                              rx_offset_cal.sv rx_adapt.sv rx_seq.sv rx_regs.sv rx_top.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
# SDC_FILE is unset after CTS: the hook sources the SDC by this name
export LILPAMRX_SDC       = $(FLOW_DIR)/constraint.sdc
# Synthesis at the word clock's period, with area recovery: all but the
# retimer runs on clk_w (the SDC's periods are expressions, which the
# platform's sed can't read)
export ABC_CLOCK_PERIOD_IN_PS = 6350
export ABC_AREA               = 1

# Repair at both library corners
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.05

# Floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.50
# A site either side of each cell: room for the pins' vias on Metal2
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Tracks on the cells' grid, a third of the routing time
export MAKE_TRACKS   = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Clock tree: Liberty's fanout limit of 8 binds the tree; the root needs buffers
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Port budgets follow the tree: repair after the SDC is read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# Run time: after the tree repair a tenth of the failing endpoints (the worst
# always); none after global routing, which moved no slack here in 4 minutes
export TNS_END_PERCENT        = 10
export SKIP_INCREMENTAL_REPAIR = 1
# No metrics reports at each stage: the bench times the final layout itself
export SKIP_REPORT_METRICS     = 1

# Decap cells before detailed routing (after it they break M1.b); the fillers
# after routing, the wide ones with dummy Activ and GatPoly
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/decaps.tcl
export FILL_CELLS = sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1

# Metal fill (Metal1..5, TopMetal1..2): the platform's rules, with smaller
# shapes at the kit's least spacings on Metal1..3 (density minimum 35 %);
# override, because the platform sets its own after this file. The flow's own
# fill covers only the core: off here, the hook fills the whole die instead
export USE_FILL    = 0
override export FILL_CONFIG = $(FLOW_DIR)/fill.json
export POST_DENSITY_FILL_TCL = $(FLOW_DIR)/die_fill.tcl
