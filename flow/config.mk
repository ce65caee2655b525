# Colfold sequencer on the stock flow, sky130hd

COLFOLD_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME     = colfold_sequencer
export DESIGN_NICKNAME = colfold_sequencer
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(COLFOLD_ROOT)/rtl/colfold_sequencer.sv
export SDC_FILE           = $(COLFOLD_ROOT)/flow/colfold_sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION      = 35
export PLACE_DENSITY_LB_ADDON = 0.2

# Repair at the slow and the fast corner
# The slow view is the cold one, because at 1.60 V the kit's inverter and
# flip-flop tables are slower at -40 C than at 100 C. The fast view at 1.95 V is
# the kit's highest supply below the specification's 1.98 V.
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES    = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
