* REPLICA CELL
* The half cell on the replica bitline with its state tied to 0 (Q at VSS, QB at VDD), so
* its latch devices are left out. The active cells see RWL on both access gates.
.subckt sopc_replica_cell RBL RWL VDD VSS
XA RBL RWL M VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ as the array's outer access
XI M RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ as the inner access, into Q = 0
XC M VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ as the CL device, gate QB high, CL at ground
.ends sopc_replica_cell

* IDLE CELL
.subckt sopc_replica_idle RBL VSS
XA RBL VSS M VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ bitline junction of an unselected cell
.ends sopc_replica_idle

.subckt sopc_replica RWL RDONE VDD VSS

* ACTIVE CELLS
* Four cells in parallel trip in about a quarter of a column's time, so RDONE comes well
* before the array column has moved.
X1 RBL RWL VDD VSS sopc_replica_cell
X2 RBL RWL VDD VSS sopc_replica_cell
X3 RBL RWL VDD VSS sopc_replica_cell
X4 RBL RWL VDD VSS sopc_replica_cell

* IDLE CELLS
X5 RBL VSS sopc_replica_idle
X6 RBL VSS sopc_replica_idle
X7 RBL VSS sopc_replica_idle
X8 RBL VSS sopc_replica_idle
X9 RBL VSS sopc_replica_idle
X10 RBL VSS sopc_replica_idle
X11 RBL VSS sopc_replica_idle
X12 RBL VSS sopc_replica_idle
X13 RBL VSS sopc_replica_idle
X14 RBL VSS sopc_replica_idle
X15 RBL VSS sopc_replica_idle
X16 RBL VSS sopc_replica_idle

* WIRE ESTIMATE
* Same 8 fF as an array bitline while the replica is a schematic.
CW RBL VSS 8f

* PRECHARGE
* The replica bitline is not an array line, so it is held high whenever RWL is low and
* every access starts from a full bitline.
XPRE RBL RWL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ refills 30 fF in well under a cycle

* DETECTOR
* RDONE = RWL and not RBL. The NOR pull-up is wide so the detector trips high on the
* falling bitline.
XRIP RWLN RWL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ plain inverter
XRIN RWLN RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ plain inverter
XDP1 DMID RBL VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide, raises the trip level
XDP2 RDONE RWLN DMID VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide, raises the trip level
XDN1 RDONE RBL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XDN2 RDONE RWLN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clears RDONE as RWL falls
.ends sopc_replica
