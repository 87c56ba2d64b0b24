export DESIGN_NAME     = gonda_cal
export DESIGN_NICKNAME = gonda_cal
export PLATFORM        = sky130hd

PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
SC_HD_LIB    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/gonda_cal.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# Slow is 1.60 V and cold, fast is 1.95 V and hot, the nearest Liberty views to the
# channel's own slow (1.6 V, -20 C) and fast (1.98 V, 85 C) corners.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib

# REPAIR MARGINS
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN
export DIE_AREA      = 0 0 80 80
export CORE_AREA     = 10 10 70 70
export PLACE_DENSITY = 0.50
