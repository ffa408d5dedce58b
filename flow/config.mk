export DESIGN_NAME = tia_seq
export PLATFORM    = sky130hd

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
SKY130_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(PROJECT_DIR)/rtl/tia_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/tia_seq.sdc

# corners
# Repair sees both ends of the supply and temperature range at once: slow is ss at 1.60 V,
# fast is ff at 1.95 V, each the kit's view just outside the sign-off corner.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# A hold margin of 0.2 ns made repair add four dlygate4sd3, which every step of the frame
# bench's transient pays for; 0.05 ns leaves 0.11 ns of hold slack at fast.
export HOLD_SLACK_MARGIN = 0.05

# floorplan
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.5

# timing repair after the clock tree
# SDC_FILE is unset in the tree's stage, so the constraints reach the hook under their own name.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export SEQ_SDC_FILE = $(FLOW_DIR)/tia_seq.sdc
