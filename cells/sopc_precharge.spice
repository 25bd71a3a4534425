.subckt sopc_precharge BL BLB PRE_N VDD
XUP BL PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 0 V to 95% in 0.4 ns at ss
XUPB BLB PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 0 V to 95% in 0.4 ns at ss
XEQ BL PRE_N BLB VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ evens out the last millivolts
.ends sopc_precharge
