* STAGE
* A rising A pulls X down through a copy of the cell's read stack, the input device as the
* outer access and XC as the CL device, so the delay follows the read current over process,
* supply and temperature. The fast leg beside XC is on while its trim bit is 0 (TN high).
* X rises through a plain pfet and Y follows through a plain inverter, so the falling
* input returns unstarved.
.subckt sopc_delay_stage A Y TN VDD VSS
XP X A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unstarved return
XA X A M VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ as the cell's outer access
XC M VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ as the cell's CL device, sets the slow delay
XF M TN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fast leg, 5 ps a step at tt
XYP Y X VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ plain
XYN Y X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ plain
.ends sopc_delay_stage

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
X1 IN S1 T3N VDD VSS sopc_delay_stage
X2 S1 S2 T3N VDD VSS sopc_delay_stage
X3 S2 S3 T3N VDD VSS sopc_delay_stage
X4 S3 S4 T3N VDD VSS sopc_delay_stage
X5 S4 S5 T3N VDD VSS sopc_delay_stage
X6 S5 S6 T3N VDD VSS sopc_delay_stage
X7 S6 S7 T3N VDD VSS sopc_delay_stage
X8 S7 S8 T3N VDD VSS sopc_delay_stage

* BIT 2, 4 STAGES
X9 S8 S9 T2N VDD VSS sopc_delay_stage
X10 S9 S10 T2N VDD VSS sopc_delay_stage
X11 S10 S11 T2N VDD VSS sopc_delay_stage
X12 S11 S12 T2N VDD VSS sopc_delay_stage

* BIT 1, 2 STAGES
X13 S12 S13 T1N VDD VSS sopc_delay_stage
X14 S13 S14 T1N VDD VSS sopc_delay_stage

* BIT 0, 1 STAGE
X15 S14 OUT T0N VDD VSS sopc_delay_stage

.ends sopc_delay_line
