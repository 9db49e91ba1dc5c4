export DESIGN_NAME = tulca_trim_sar
export PLATFORM = sky130hd

# SOURCES
design_dir := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(abspath $(design_dir)/../../rtl/tulca_trim_sar.sv)
export SDC_FILE = $(design_dir)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# Synthesis maps at the platform's typical corner. Placement, the clock tree and routing
# repair timing at both of these.
liberty_dir = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(liberty_dir)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(liberty_dir)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# The hold margin covers the 5% derate of the slack step, which the flow does not apply.
export HOLD_SLACK_MARGIN = 0.2

# FLOORPLAN
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5 5 45 45
