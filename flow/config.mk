SEQUENCER_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
SEQUENCER_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sequencer
export PLATFORM = sky130hd
export VERILOG_FILES = $(SEQUENCER_ROOT)/rtl/sequencer.sv
export SDC_FILE = $(SEQUENCER_ROOT)/flow/sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# the views nearest the tile's slow_cold (1.62 V, -40 C) and fast_hot (1.98 V, 85 C)
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SEQUENCER_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SEQUENCER_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# RUN
# Global placement of so few cells spins for about 20 s on every extra thread, and the
# result is the same on one.
export NUM_CORES = 1

# Abc hangs where TERM is unset and the temporary folder has a long path.
export TMPDIR = /tmp
