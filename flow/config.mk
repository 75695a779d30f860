# annbuf_trim on ihp-sg13g2, for make -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=<this file>

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = annbuf_trim
export PLATFORM = ihp-sg13g2

# Sources
# slang, built into this Yosys, reads the RTL as full SystemVerilog (typedef enum, sized casts). The default
# read_verilog -sv accepts the file too, but covers only a subset of the language.
export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/annbuf_trim.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Corners
# Without CORNERS the flow repairs and reports the typical corner alone.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The platform's power ring needs a core of 100 um or more and takes 16.5 um around it, so the logic's 2,400 um2
# sit in a core of 120 um. Its corners lie on the sites (0.48 by 3.78 um) and on both track pitches.
export DIE_AREA = 0 0 160.32 160.02
export CORE_AREA = 20.16 22.68 140.16 139.86
export PLACE_DENSITY = 0.65

# Clock tree
# Liberty's fanout limit of 8 holds for the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
# The platform's own tracks miss the cells' pin grid, which slows detailed routing.
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill
# Decap cells break the kit's rule M1.b, so only fill cells are placed.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# Reports
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/slack.tcl
