* STAGE
* A rising A pulls X down through a copy of the cell's read stack, XA as the outer access and
* XC as the CL device, so the delay follows the read current over process, supply and
* temperature, and X returns through the plain XP. Each K input holds the channel ends of a
* gate on X. At VSS the channel inverts while X is above threshold and X carries the whole
* gate; at VDD the channel stays off and X still sees the overlap and the depleted gate,
* about a third of a gate held on. The gate areas run 1, 2, 4, 8. No switch stands in series
* with X.
.subckt sopc_delay_stage A Y K0 K1 K2 K3 VDD VSS
XP X A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unstarved return, refills X well inside the precharge
XA X A M VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ the cell's outer access, twice as wide to average its mismatch
XC M VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ the cell's CL device, twice as wide
XK0 K0 X K0 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ one unit, 8 ps at tt, long so the gate outweighs its overlap
XK1 K1 X K1 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two units
XK2 K2 X K2 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ four units
XK3 K3 X K3 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ eight units
XYP Y X VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ plain
XYN Y X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ plain
.ends sopc_delay_stage

* MATCH STAGE CELL
* The stage's read stack, return and output inverter with one gate whose channel is held
* on, and no gate held off, so that each read switches only the gate that sets the delay.
.subckt sopc_match_stage A Y VDD VSS
XP X A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the trimmed stage
XA X A M VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as the trimmed stage
XC M VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as the trimmed stage
XKM VSS X VSS VSS sky130_fd_pr__nfet_01v8 w=2.25 l=0.3 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ one and a half units held on: the knee of the search at code 5 at tt
XYP Y X VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ plain
XYN Y X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ plain
.ends sopc_match_stage

* RDONE passes one buffer to S, and S feeds the match stage, whose output MATCH (RMATCH)
* raises the word line, and the trimmed stage, whose output OUT (SAEIN) ends it. Mismatch up
* to S moves both edges alike, so only the two stages set the pulse under mismatch. At code
* 0 the pulse is the trimmed stage's 15 units of gate held off against the match stage's
* one and a half units held on, and each code holds one more unit of the trimmed stage on.
* Both edges are read-stack delays on gate loads, so the pulse follows the cell over supply
* and temperature; no kit gate sits in it, since plain logic slows more than a stage from
* 1.98 V, 70 C to 1.62 V, 0 C and would move the knee of the search between the two.
.subckt sopc_delay_line IN T0 T1 T2 T3 MATCH OUT VDD VSS

* SHARED BUFFER
XBP1 INN IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ plain
XBN1 INN IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ plain
XBP2 S INN VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives both stages
XBN2 S INN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives both stages

* MATCH STAGE
XM S MATCH VDD VSS sopc_match_stage

* TRIMMED STAGE
XT S OUT TN0 TN1 TN2 TN3 VDD VSS sopc_delay_stage

* TRIM INVERTERS
* Each nfet carries the channel charge of its gate as X falls, so it widens with the gate.
XT0P TN0 T0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XT0N TN0 T0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
XT1P TN1 T1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XT1N TN1 T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 units
XT2P TN2 T2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XT2N TN2 T2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4 units
XT3P TN3 T3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XT3N TN3 T3 VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ 8 units
.ends sopc_delay_line
