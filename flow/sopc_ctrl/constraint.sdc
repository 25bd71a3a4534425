# CLOCK
create_clock -name CLK -period 20 [get_ports CLK]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [get_ports CLK]

# DERATE
# Early paths run 5% fast and late paths 5% slow, on cells and nets, data and clock.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PRECHARGE WINDOW
# sopc_timing runs from the CLK pin and starts the access phase (PH) once precharge ends.
# Every output that steers an access must settle before then, or a write reaches a word
# of the previous row (design review, R8). The window is CLK rising to PH through the
# timer's own kit cells, early derated, on the corner's Liberty (flow/precharge_window.tcl).
# Without the load of the precharge devices on PRE_N it is shorter than in the circuit.
# A session with both corners loaded takes the slow window, and the report after routing
# loads one corner at a time with its own.
set corner slow
if {[info exists ::env(SOPC_CTRL_CORNER)]} {
    set corner $::env(SOPC_CTRL_CORNER)
}
set precharge_window_ns [dict get {slow 2.920 fast 1.026} $corner]

# MACRO PINS
# The SoC launches CE, WE, A and D from its own registers on the same CLK edge. The macro
# asks for 4 ns of setup at its pins and no hold time, so an input may change right at
# the edge.
set macro_inputs [get_ports {CE WE A[*] D[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 $macro_inputs
set_input_delay -clock CLK -max 16 $macro_inputs
set_input_delay -clock CLK -min 0 $macro_inputs

# RESET
# RST_N is asynchronous and reaches only the two synchroniser flops, which resolve its
# release. A bound of half a period on its wire replaces their recovery check, and the
# removal check is dropped.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [get_ports RST_N]
set_input_delay -clock CLK 0 [get_ports RST_N]
set_max_delay -ignore_clock_latency 10 -from [get_ports RST_N]
set_false_path -hold -from [get_ports RST_N]

# SENSE AMPLIFIER LATCHES
# Q is valid within the 7 ns access time of a read and is judged at the next edge. It
# changes only after SAE, yet the minimum is taken at the edge itself so that no read
# result reaches the search registers without a hold check.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 [get_ports {Q[*]}]
set_input_delay -clock CLK -max 7 [get_ports {Q[*]}]
set_input_delay -clock CLK -min 0 [get_ports {Q[*]}]

# ARRAY PERIPHERY
# Word line drivers, write drivers, the select gates, the timer, the sense amplifiers and
# the delay line trim must all see their new values before PH. Each access has ended
# before CLK falls, so an output may change from the next edge on.
set periphery_outputs [get_ports {ROW[*] HSEL[*] DIN[*] ACC RD WR RSTB CALRD CAL_CODE[*]}]
set_output_delay -clock CLK -max [expr {20 - $precharge_window_ns}] $periphery_outputs
set_output_delay -clock CLK -min 0 $periphery_outputs

# RSTB and CALRD run across all eight bit slices, and CAL_CODE also leaves the macro.
set_load 0.010 [get_ports {ROW[*] HSEL[*] DIN[*] ACC RD WR}]
set_load 0.030 [get_ports {RSTB CALRD CAL_CODE[*]}]

# STATUS PINS
# CAL_DONE and CAL_FAIL go straight to the SoC, with the 7 ns clock to output of Q.
set_output_delay -clock CLK -max 13 [get_ports {CAL_DONE CAL_FAIL}]
set_output_delay -clock CLK -min 0 [get_ports {CAL_DONE CAL_FAIL}]
set_load 0.020 [get_ports {CAL_DONE CAL_FAIL}]
