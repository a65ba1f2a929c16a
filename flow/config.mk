FLOW_DESIGN_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT    := $(patsubst %/,%,$(dir $(FLOW_DESIGN_DIR)))

export DESIGN_NAME     = lmq_sar
export DESIGN_NICKNAME = lmq_sar
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/lmq_sar.sv
export SDC_FILE           = $(FLOW_DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# timing corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# repair
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# clock tree
# Liberty's max fanout of 8 holds on clock nets too, so leaf clusters stay at
# 8 sinks and the root gets buffers at a fixed distance.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export MAKE_TRACKS   = $(FLOW_DESIGN_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DESIGN_DIR)/fastroute.tcl

# Fill goes in after detailed routing and is never checked by the router, so
# the decap cells, which carry Metal1 inside, are left out.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# per-corner slack for run.py
export POST_FINAL_REPORT_TCL = $(FLOW_DESIGN_DIR)/corner_slack.tcl

# yosys-abc hangs on a long TMPDIR
export TMPDIR = /tmp
