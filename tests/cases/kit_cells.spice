* three kit cells, one placed over a continuation line
.subckt block A B Y VDD VSS
xinv A VSS VSS VDD VDD AN sky130_fd_sc_hd__inv_1
xnand AN B VSS VSS VDD VDD
+ YN sky130_fd_sc_hd__nand2_1
XBUF YN VSS VSS VDD VDD Y sky130_fd_sc_hd__buf_2 $ drives the pin
xown A Y VDD VSS sopc_bitcell
.ends block
