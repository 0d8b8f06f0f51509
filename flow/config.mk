# Weapex logic (sequencer and adaptive threshold), ORFS design on sky130hd

WEAPEX_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = weapex_logic
export DESIGN_NICKNAME = weapex_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(WEAPEX_FLOW)/../rtl/sequencer.sv \
                      $(WEAPEX_FLOW)/../rtl/adaptive_threshold.sv \
                      $(WEAPEX_FLOW)/../rtl/weapex_logic.sv
export SDC_FILE = $(WEAPEX_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# floorplan
export DIE_AREA = 0 0 110 110
export CORE_AREA = 5 5 105 105
export PLACE_DENSITY = 0.5

# corners
SKY130HD_LIBS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# timing repair after the tree
# Repair runs in post_cts.tcl instead, with the SDC read again so that CLK
# is propagated there. SDC_FILE is unset by then, so the path has its own name.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(WEAPEX_FLOW)/post_cts.tcl
export WEAPEX_SDC = $(SDC_FILE)

# tie cell spacing
export PRE_DETAIL_PLACE_TCL = $(WEAPEX_FLOW)/padding.tcl
export PRE_CTS_TCL = $(WEAPEX_FLOW)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(WEAPEX_FLOW)/padding.tcl
