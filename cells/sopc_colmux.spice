.subckt sopc_colmux BL0 BLB0 BL1 BLB1 RSEL0_N RSEL1_N SAP SAN VDD
XP0 SAP RSEL0_N BL0 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ few kohm near VDD, light on the bitline
XN0 SAN RSEL0_N BLB0 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ few kohm near VDD, light on the bitline
XP1 SAP RSEL1_N BL1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ few kohm near VDD, light on the bitline
XN1 SAN RSEL1_N BLB1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ few kohm near VDD, light on the bitline
.ends sopc_colmux
