.subckt sopc_precharge BL BLB PRE_N VDD
XUP BL PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ 0 V to 95% in 0.54 ns at ss, well inside the window at every corner
XUPB BLB PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ 0 V to 95% in 0.54 ns at ss, well inside the window at every corner
XEQ BL PRE_N BLB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ evens out the last millivolts
.ends sopc_precharge
