# CLOCK
create_clock -name CLK -period 20 [get_ports CLK]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [get_ports CLK]

# DERATE
# Early paths run 5% fast and late paths 5% slow, on cells and nets, data and clock.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PRECHARGE WINDOW
# sopc_timing runs from the macro's clock buffer, as this block does, and starts the access
# phase (PH) once precharge ends. Every output that steers an access must settle before
# then, or a write reaches a word of the previous row (design review, R8). The timer's
# delays are our own transistors, so the window is CLK rising at the timer to PH rising,
# simulated at the supply and temperature of each corner's Liberty with the precharge
# devices and the wire on PRE_N (flow/precharge_window.sp, which the flow runs again).
# A session with both corners loaded takes the slow window, and the report after routing
# loads one corner at a time with its own.
set corner slow
if {[info exists ::env(SOPC_CTRL_CORNER)]} {
    set corner $::env(SOPC_CTRL_CORNER)
}
set precharge_window_ns [dict get {slow 2.418 fast 1.079} $corner]
set rdone_ns [dict get {slow 2.978 fast 1.316} $corner]

# MACRO PINS
# The SoC launches CE, WE, A and D from its own registers on the same CLK edge. The macro
# asks for 4 ns of setup at its pins. The row latches close only as their gate rises
# behind the clock tree, about 0.8 ns after the edge at the slow corner, so the inputs
# must hold 0.5 ns past the edge at this block's clock port.
set macro_inputs [get_ports {CE WE A[*] D[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 $macro_inputs
set_input_delay -clock CLK -max 16 $macro_inputs
set_input_delay -clock CLK -min 0.5 $macro_inputs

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
# Word line drivers, write drivers, the select gates, the timer and the sense amplifiers
# must all see their new values before PH. Each access has ended before CLK falls, so an
# output may change from the next edge on.
set periphery_outputs [get_ports {ROW[*] HSEL[*] DIN[*] RD WR}]
set_output_delay -clock CLK -max [expr {20 - $precharge_window_ns}] $periphery_outputs
set_output_delay -clock CLK -min 0 $periphery_outputs

# ROW comes from the row latches, which open while CLK is low, so it settles in
# the low phase ahead of the edge whose window it must meet. Paths from the latches
# are captured one edge later than those launched at an edge.
set row_latches [all_registers -level_sensitive]
set_multicycle_path -setup 2 -from $row_latches -to $periphery_outputs
set_multicycle_path -hold 1 -from $row_latches -to $periphery_outputs

# The latches' gate is CLK or the inverse of the access enable, which follows CE within
# the low phase. A late enable only opens the latches late, so the gating check asks it
# to settle 2 ns before the rising edge instead of before CLK falls, which leaves the
# gate, the latch and the row decoder that time to settle ahead of the edge. A missing
# gate leaves the stricter check in place.
set latch_gate [get_cells -quiet row_latch.gate]
if {[llength $latch_gate] == 1} {
    set_clock_gating_check -setup -8.0 $latch_gate
}

# The trim steers only the delay line, whose stages start to switch at RDONE, and CALRD
# only the skew of the sense amplifiers, which acts when SAE fires after the delay line.
set_output_delay -clock CLK -max [expr {20 - $rdone_ns}] [get_ports {CAL_CODE[*] CALRD}]
set_output_delay -clock CLK -min 0 [get_ports {CAL_CODE[*] CALRD}]

# RSTB rises at an edge where ACC_NEXT was still low, so no access starts with it, and it
# falls only from RST_N, which the reset bound covers. It must settle before the next edge.
set_output_delay -clock CLK -max 0.3 [get_ports RSTB]
set_output_delay -clock CLK -min 0 [get_ports RSTB]

# ACC_NEXT is the enable of the timer's clock gate, whose latch is open while CLK is low.
# It must settle before the edge, and hold past the edge by the clock buffer's delay and
# the latch's hold time, 0.2 ns in all.
set_output_delay -clock CLK -max 0.3 [get_ports ACC_NEXT]
set_output_delay -clock CLK -min -0.2 [get_ports ACC_NEXT]

# Loads are the wire estimates of circuits/gen_top.py and the gates behind them. RSTB
# and CALRD run across all eight bit slices, and CAL_CODE also leaves the macro.
set_load 0.015 [get_ports {ROW[*] HSEL[*]}]
set_load 0.035 [get_ports {DIN[*]}]
set_load 0.020 [get_ports {RD WR}]
set_load 0.010 [get_ports ACC_NEXT]
set_load 0.050 [get_ports {RSTB CALRD}]
set_load 0.030 [get_ports {CAL_CODE[*]}]

# STATUS PINS
# CAL_DONE and CAL_FAIL go straight to the SoC, with the 7 ns clock to output of Q.
set_output_delay -clock CLK -max 13 [get_ports {CAL_DONE CAL_FAIL}]
set_output_delay -clock CLK -min 0 [get_ports {CAL_DONE CAL_FAIL}]
set_load 0.020 [get_ports {CAL_DONE CAL_FAIL}]
