# The phase mapper on the kit's stock OpenROAD-flow-scripts (platform ihp-sg13g2); run by
# flow/flow.py, which sets FLOW_DIR and WORK_HOME (the run folder).
export DESIGN_NAME     = phase_mapper
export DESIGN_NICKNAME = phase_mapper
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/phase_mapper.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
# the SDC again after the tree: ORFS unsets SDC_FILE by then
export MAPPER_SDC         = $(FLOW_DIR)/constraint.sdc

# Two corners repaired together (the stock flow repairs one)
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# Floorplan: about 2,600 flip-flops of table
export CORE_UTILIZATION = 55
export PLACE_DENSITY    = 0.70

# ihp-sg13g2: fanout 8 binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# repair after the tree, with the SDC read again (port delays follow the tree)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# ihp-sg13g2: tracks on the cells' grid, lighter layer adjustment
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# ihp-sg13g2: no decap cells in the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
