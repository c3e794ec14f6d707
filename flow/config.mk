# SETUP
FLOW_SOURCE := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
REPO_ROOT   := $(abspath $(FLOW_SOURCE)/..)

export DESIGN_NAME     = revtencell_seq
export DESIGN_NICKNAME = revtencell_seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(REPO_ROOT)/rtl/revtencell_seq.sv
export SDC_FILE      = $(FLOW_SOURCE)/revtencell_seq.sdc

# CORNERS
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# Hold is repaired 0.3 ns past zero at the fast Liberty corner, so that the gate-level bench keeps
# 5% of the period at every corner at 0.9 V and at ff 1.32 V (seq_gates).
export HOLD_SLACK_MARGIN = 0.3

# FLOORPLAN
# The platform's power ring needs a core of about 100 um, 20 um inside the die, so the block is
# far larger than its cells.
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120

# The platform's tracks miss the cell grid (site 0.48 by 3.78 um); these follow it.
export MAKE_TRACKS = $(FLOW_SOURCE)/make_tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock tree too, leaves and root alike.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTE
export FASTROUTE_TCL = $(FLOW_SOURCE)/fastroute.tcl

# The detailed router holds the flow's only seed, fixed so that runs repeat.
export OR_SEED = 42

# Decap cells break the kit's rule M1.b, so the gaps get plain fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# REPORTS
# The final report gives the worst slack over both corners only; this adds each corner alone.
export POST_FINAL_REPORT_TCL = $(FLOW_SOURCE)/corner_slack.tcl
