# sta -exit flow/precharge_window.tcl, from the project root
set kit_lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

define_corners slow fast
read_liberty -corner slow $kit_lib/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $kit_lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_verilog flow/precharge_window.v
link_design precharge_window

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [get_ports {CLK GO}]
set_load 0.010 [get_ports PH]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PH rises once PRE_N returns, which follows the second delay gate. The timer sees no
# logic, so the path is named through D1 and the PRE_N pin of the access phase gate.
foreach corner {slow fast} {
    set path [find_timing_paths -unconstrained -path_delay min -corner $corner \
        -rise_from [get_ports CLK] -through [get_pins xd1b/X] -through [get_pins xph/C] \
        -rise_to [get_ports PH]]
    if {[llength $path] != 1} {
        error "no CLK to PH path at $corner"
    }
    puts [format "precharge_window_%s_ns = %s" $corner [sta::format_time [$path data_arrival_time] 3]]
}
