export DESIGN_NAME = tdc_encoder
export DESIGN_NICKNAME = tdc_encoder
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/tdc_encoder.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The kit has no Liberty at ss_cold (1.71 V, -40 C) or ff_hot (1.89 V, 85 C), so the nearest
# views beyond them are taken: ss at 1.60 V, -40 C and ff at 1.95 V, 100 C.
export LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# PORTS
# The samplers that drive the inputs and the converter's pins sit beside the encoder, so its
# ports take no buffers.
export DONT_BUFFER_PORTS = 1

# CLOCK TREE
# Timing is repaired after the tree, with the SDC read again, so that the port delays are
# timed against the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
# Six registers need only small clock buffers.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl
export ENCODER_SDC = $(SDC_FILE)
