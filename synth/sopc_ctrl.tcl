# yosys -c synth/sopc_ctrl.tcl, from the project root; writes build/sopc_ctrl.json and .v
yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
file mkdir build

read_liberty -lib $liberty
read_slang -D SYNTHESIS --top sopc_ctrl rtl/sopc_clock_gate.sv rtl/sopc_access_latch.sv rtl/sopc_ctrl.sv
hierarchy -check -top sopc_ctrl
synth -top sopc_ctrl -flatten

# MAPPING
dfflibmap -liberty $liberty
abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_*
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
opt_clean -purge
check -assert
stat -liberty $liberty

write_json build/sopc_ctrl.json
write_verilog -noattr build/sopc_ctrl.v
