* FALL STAGE
* A rising input pulls Y down through the starved foot. The fast leg beside it is on while
* its trim bit is 0 (TN high). The pull-up is plain, so the return edge is not starved.
.subckt sopc_delay_fall A Y TN VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unstarved return
XN Y A S VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ input device
XS S VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ starving leg, sets the slow delay
XF S TN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast leg, sized for a 6 ps step at tt
.ends sopc_delay_fall

* RISE STAGE
* A falling input pulls Y up through the starved head. The fast leg is on while its trim bit
* is 0 (T low).
.subckt sopc_delay_rise A Y T VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unstarved return
XP Y A S VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ input device
XS S VSS VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ starving leg, sets the slow delay
XF S T VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ fast leg, sized for a 6 ps step at tt
.ends sopc_delay_rise

* A set trim bit switches the fast legs of 2^bit stages off, so each code step adds the same
* stage delay and the line is linear and monotonic in the code.
.subckt sopc_delay_line IN T0 T1 T2 T3 OUT VDD VSS

* TRIM INVERTERS
XT0P T0N T0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XT0N T0N T0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XT1P T1N T1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XT1N T1N T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XT2P T2N T2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XT2N T2N T2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XT3P T3N T3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XT3N T3N T3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum

* BIT 3, 8 STAGES
X1 IN S1 T3N VDD VSS sopc_delay_fall
X2 S1 S2 T3 VDD VSS sopc_delay_rise
X3 S2 S3 T3N VDD VSS sopc_delay_fall
X4 S3 S4 T3 VDD VSS sopc_delay_rise
X5 S4 S5 T3N VDD VSS sopc_delay_fall
X6 S5 S6 T3 VDD VSS sopc_delay_rise
X7 S6 S7 T3N VDD VSS sopc_delay_fall
X8 S7 S8 T3 VDD VSS sopc_delay_rise

* BIT 2, 4 STAGES
X9 S8 S9 T2N VDD VSS sopc_delay_fall
X10 S9 S10 T2 VDD VSS sopc_delay_rise
X11 S10 S11 T2N VDD VSS sopc_delay_fall
X12 S11 S12 T2 VDD VSS sopc_delay_rise

* BIT 1, 2 STAGES
X13 S12 S13 T1N VDD VSS sopc_delay_fall
X14 S13 S14 T1 VDD VSS sopc_delay_rise

* BIT 0, 1 STAGE
X15 S14 S15 T0N VDD VSS sopc_delay_fall

* OUTPUT
XOP OUT S15 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives a flop clock and wire
XON OUT S15 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ drives a flop clock and wire
.ends sopc_delay_line
