SOPC_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/../..)
KIT_LIB   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = sopc_ctrl
export DESIGN_NICKNAME = sopc_ctrl
export PLATFORM        = sky130hd

# SOURCES
# The slang frontend defines SYNTHESIS, so each clock gate becomes a sky130_fd_sc_hd__dlclkp.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(SOPC_ROOT)/rtl/sopc_clock_gate.sv $(SOPC_ROOT)/rtl/sopc_access_latch.sv $(SOPC_ROOT)/rtl/sopc_ctrl.sv
export SDC_FILE      = $(SOPC_ROOT)/flow/sopc_ctrl/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 20000

# CORNERS
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# PORTS
# The outputs drive the macro's own short wires, so no port buffer is placed, which would
# add its delay to every path into the precharge window.
export DONT_BUFFER_PORTS = 1

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55
export TNS_END_PERCENT  = 100

# CLOCK TREE
export CTS_ARGS = -repair_clock_nets -no_insertion_delay -sink_clustering_enable -clk_nets CLK -buf_list {sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkbuf_8}
