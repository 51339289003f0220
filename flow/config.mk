export DESIGN_NAME     = merilo_ctrl
export DESIGN_NICKNAME = merilo_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(filter-out %/merilo_cosim.sv,$(wildcard $(MERILO_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(MERILO_ROOT)/flow/merilo_ctrl.sdc
export MERILO_SDC         = $(SDC_FILE)

# ABC's own adders are faster at the slow library than the kit's full-adder cells.
export ADDER_MAP_FILE :=

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.6

# TIMING CORNERS
# The kit has no 125 C library, so the slow corner is ss at 100 C and 1.60 V,
# below the 1.71 V supply, and the fast one ff at -40 C and 1.95 V.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Timing repair after the tree reads the SDC again and propagates the clocks
# first. The flow has unset SDC_FILE by then, so the path goes under its own name.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(MERILO_ROOT)/flow/post_cts.tcl
