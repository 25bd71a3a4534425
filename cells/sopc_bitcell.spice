* HALF CELL
.subckt sopc_bitcell_half IN OUT BL CL WL VDD VSS
XP OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XA BL WL M VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XI M WL OUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XC M IN CL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
.ends sopc_bitcell_half

* CELL
.subckt sopc_bitcell BL BLB CL CLB WL VDD VSS
X0 QB Q BL CL WL VDD VSS sopc_bitcell_half
X1 Q QB BLB CLB WL VDD VSS sopc_bitcell_half
.ends sopc_bitcell
