* HALF CELL
* X0 of the cell holds P0, N0, N2, N6, N4 and X1 holds P1, N1, N3, N7, N5.
.subckt sopc_bitcell_half IN OUT BL CL WL VDD VSS
XP OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up that a write must overcome, 0.18 long because at 0.15 its off current is most of the array leakage at ff
XN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeps the inverter trip high for writes; CL holds the read low
XA BL WL M VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ outer access, wide for write trip and read current
XI M WL OUT VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ inner access, in series with XA on the write path
XC M IN CL VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ column line device, carries most of the read current and holds M low
.ends sopc_bitcell_half

* CELL
.subckt sopc_bitcell BL BLB CL CLB WL VDD VSS
X0 QB Q BL CL WL VDD VSS sopc_bitcell_half
X1 Q QB BLB CLB WL VDD VSS sopc_bitcell_half
.ends sopc_bitcell
