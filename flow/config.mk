SEQUENCER_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
SEQUENCER_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(SEQUENCER_FLOW)/../rtl/sequencer.sv
export SDC_FILE = $(SEQUENCER_FLOW)/sequencer.sdc

# repair at both Liberty corners that the timing is judged at
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SEQUENCER_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SEQUENCER_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 1.0

export DIE_AREA = 0 0 100 100
export CORE_AREA = 10 10 90 90
export PLACE_DENSITY = 0.5
