.subckt sopc_write_driver BL0 BLB0 BL1 BLB1 D WSEL0 WSEL1 WDEN VDD VSS

* DATA INVERTER
XIP DN D VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a 3 um gate
XIN DN D VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ drives a 3 um gate

* PULL-DOWN STACKS
* Column select on top keeps the shared nodes off the idle bitlines.
XT0 BL0 WSEL0 ZERO VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ BL below 10% in 0.3 ns at ss
XT1 BL1 WSEL1 ZERO VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ BL below 10% in 0.3 ns at ss
XTB0 BLB0 WSEL0 ONE VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ BLB below 10% in 0.3 ns at ss
XTB1 BLB1 WSEL1 ONE VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ BLB below 10% in 0.3 ns at ss
XDZ ZERO DN ENABLED VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ shared by both columns
XDO ONE D ENABLED VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ shared by both columns
XEN ENABLED WDEN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ light on WDEN, the cell still flips in 0.22 ns at ss
.ends sopc_write_driver
