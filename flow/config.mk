FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = refresh_seq
export DESIGN_NICKNAME = refresh_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/refresh_seq.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# One thread, so that placement and routing repeat exactly
export NUM_CORES = 1

# SYNTHESIS
# No fsm pass, because it would re-encode the Gray states. The dfrbp cells carry a Q_N stage that
# leaks about 57 pW more than dfrbpq_1, and stronger drives leak in proportion to their size and
# buy nothing at 32 kHz. The nand2b and nor2b cells hide an inverter, and synthesis built HOLD from
# a nor2b_1 and one more inverter where a nor2_1 does.
export SYNTH_ARGS = -nofsm
export ABC_AREA = 1
export DONT_USE_CELLS = sg13g2_dfrbp_* sg13g2_sdf* sg13g2_nand2b_* sg13g2_nor2b_* sg13g2_*_2 sg13g2_*_4 sg13g2_*_8 sg13g2_*_16

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(TYP_LIB_FILES)

# FLOORPLAN
export CORE_UTILIZATION = 60
export PLACE_DENSITY = 0.8
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export PDN_TCL = $(FLOW_DIR)/pdn.tcl

# Every port goes straight to its cell, so no port buffer adds leakage.
export DONT_BUFFER_PORTS = 1

# Decap cells break M1.b, so the empty sites take fill cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# CLOCK TREE AND REPAIR
# The tree builder sees no clock (pre_cts.tcl), and timing is repaired once the constraints are
# back (post_cts.tcl). SDC_FILE is unset by then, so the path goes under a name of its own.
export PRE_CTS_TCL = $(FLOW_DIR)/pre_cts.tcl
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export REFRESH_SEQ_SDC = $(SDC_FILE)

# Hold repair aims 20 ps above zero. A larger margin only adds delay cells such as dlygate4sd3_1,
# which costs 400 pW.
export HOLD_SLACK_MARGIN = 0.02
