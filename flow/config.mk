# Sequencer flow settings
export DESIGN_NAME = sequencer
export PLATFORM    = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/sequencer.sv
export SDC_FILE      = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Slow and fast corners for repair
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Size the die by hand, because the grid's met4 and met5 straps need a core
# wider than the 40% utilisation default gives
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5 5 55 55
