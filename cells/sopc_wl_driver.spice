.subckt sopc_wl_driver ROW WLEN WL VDD VSS

* NAND
* WLEN is the late input, so it takes the device next to the output.
XPR NX ROW VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, ROW only changes while XPW holds NX high
XPW NX WLEN VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ ends the word line pulse, a narrower one widens the read swing and lowers the knee
XNW NX WLEN MID VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ light on WLEN, the later word line rise keeps the knee and narrows the read swing
XNR MID ROW VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide, so the stack's speed follows XNW

* WORD LINE INVERTER
XPD WL NX VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 64 access gates and 10 fF, 10-90% rise near 85 ps at ss
XND WL NX VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ ends the read pulse within 60 ps at ss

.ends sopc_wl_driver
