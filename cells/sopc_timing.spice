* Kit cells placed by hand, delays from sopc_timer_stage. RMATCH and SAEIN come from one
* chain (sopc_delay_line), so the trim code alone sets how long the column develops before
* the word line is cut.
.subckt sopc_timing CLK ACC_NEXT RD WR RSTB RDONE SAEIN RMATCH PRE_N WLEN RWL WDEN CLEN SAE VDD VSS

* ACCESS GATE
* ACC_NEXT settles while CLK is low and the latch of the clock gate holds it through the
* high phase, so START rises with CLK after an idle cycle as after an access.
XSTART CLK ACC_NEXT VSS VSS VDD VDD START sky130_fd_sc_hd__dlclkp_1

* PRECHARGE TIMER
* Four stages from START. The stages slow with the corner as the column does. The window
* also covers the registered outputs of the routed control logic (flow/precharge_window.sp
* times it for the flow).
XD1A START D1A VDD VSS sopc_timer_stage
XD1B D1A D1B VDD VSS sopc_timer_stage
XD1C D1B D1C VDD VSS sopc_timer_stage
XD1D D1C D1 VDD VSS sopc_timer_stage
XD1N D1 VSS VSS VDD VDD D1N sky130_fd_sc_hd__inv_1

* WRITE TIMER
* Three stages from the start of the access phase end the write pulse, at least three flip
* times of the cell at ss and sf. Half-selected columns discharge through the whole pulse,
* so it is kept no longer.
XD2A PH D2A VDD VSS sopc_timer_stage
XD2B D2A D2B VDD VSS sopc_timer_stage
XD2C D2B D2 VDD VSS sopc_timer_stage
XD2N D2 VSS VSS VDD VDD D2N sky130_fd_sc_hd__inv_1

* PRECHARGE
XPRE START D1N VSS VSS VDD VDD PRE_X sky130_fd_sc_hd__nand2_1
XPREB PRE_X VSS VSS VDD VDD PRE sky130_fd_sc_hd__inv_1
XPREN PRE VSS VSS VDD VDD PRE_N sky130_fd_sc_hd__inv_4

* ACCESS PHASE
* PRE_N itself gates the phase, so no enable can rise before the precharge devices are off.
XPH START D1 PRE_N VSS VSS VDD VDD PH sky130_fd_sc_hd__and3_1

* READ
XRWL PH RD SAEN VSS VSS VDD VDD RWL sky130_fd_sc_hd__and3_2

* WRITE
XWPH PH WR D2N VSS VSS VDD VDD WPH sky130_fd_sc_hd__and3_1
XWDEN WPH VSS VSS VDD VDD WDEN sky130_fd_sc_hd__buf_4

* WORD LINE ENABLE
* RMATCH raises WLEN and the trimmed SAEIN ends it. The delay line's two stages set the
* pulse at code 0 short of what the word line drivers pass, so the lowest codes develop
* almost no differential and each code above adds one step of the trimmed stage. The cut
* is one gate straight from SAEIN, so that the delay line's stages, which follow the read
* current, set nearly all of the pulse. It is a nor2 with its inputs tied, whose second
* input lengthened the pulse by one to two codes against an inv_1 (trim at tt, both ends).
XCUT2 SAEIN SAEIN VSS VSS VDD VDD CUTN sky130_fd_sc_hd__nor2_1
XWLEN RMATCH RWL CUTN WPH VSS VSS VDD VDD WLEN_X sky130_fd_sc_hd__a31o_1
XWLENB WLEN_X VSS VSS VDD VDD WLEN sky130_fd_sc_hd__buf_8

* COLUMN LINE ENABLE
* The column lines are driven from the first access of a burst until the edge of the next
* idle cycle, and float only in standby. RD and WR are the registered access, so CLEN rises
* in the precharge window ahead of every word line and does not toggle between accesses.
XCLEN RD WR VSS VSS VDD VDD CLEN_X sky130_fd_sc_hd__or2_1
XCLENB CLEN_X VSS VSS VDD VDD CLEN sky130_fd_sc_hd__buf_4

* SENSE ENABLE
* SAE waits until WLEN has been low for two inverters after the cut, which covers the fall
* of every word line below the access threshold, so the amplifiers decide on a frozen
* differential. WLUP remembers that WLEN rose. At the lowest codes WLEN may never rise,
* and RMATCH_LATE then stands in for WLUP, late enough that WLEN would have risen by then.
* The inverters time the step WLDOWN, which rises once when WLEN falls, and not the WLEN
* pulse itself: at ss a delay as slow as the pulse would swallow it or open a gap between
* the pulse and its delayed copy. A whole stage there left 860 ps from the word line's
* fall to SAE at ss and added the same to every read.
XWLUP WLEN WLUP RWL VSS VSS VDD VDD WLUP sky130_fd_sc_hd__o21a_1
* A small buffer takes the stages off RMATCH, whose edge starts the word line pulse.
XMDI RMATCH VSS VSS VDD VDD RMATCH_B sky130_fd_sc_hd__buf_1
XMDA RMATCH_B RMATCH_MID VDD VSS sopc_timer_stage
XMDB RMATCH_MID RMATCH_LATE VDD VSS sopc_timer_stage
XWLDOWN WLUP RMATCH_LATE WLEN VSS VSS VDD VDD WLDOWN sky130_fd_sc_hd__o21ba_1
XWLDP WLDOWN_N WLDOWN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, slow rise of WLDOWN_N is harmless
XWLDN WLDOWN_N WLDOWN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XWLLP WLDOWN_LATE WLDOWN_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ rises as fast as the first inverter falls
XWLLN WLDOWN_LATE WLDOWN_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
* ARM keeps the o211a so that SAEIN, which also makes the cut, sees the same load: the
* knee of the word line pulse moves by a code for each 5 ps on the cut.
XARM WLDOWN WLDOWN WLDOWN_LATE SAEIN VSS VSS VDD VDD ARM sky130_fd_sc_hd__o211a_1

* SAE holds itself through the o21a until CLK or RSTB falls.
XSCLR CLK RSTB VSS VSS VDD VDD SCLRN sky130_fd_sc_hd__and2_1
XSHOLD ARM SAE SCLRN VSS VSS VDD VDD SAE_X sky130_fd_sc_hd__o21a_1
XSAE SAE_X VSS VSS VDD VDD SAE sky130_fd_sc_hd__buf_4
XSAEN SAE VSS VSS VDD VDD SAEN sky130_fd_sc_hd__inv_2
.ends sopc_timing
