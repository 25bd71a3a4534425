* Kit cells placed by hand. RMATCH is RDONE through a second delay line held at code 0,
* so the word line rises after the same replica trip and fixed delay as SAE and the trim
* code alone sets the time the column has before SAE.
.subckt sopc_timing CLK ACC RD WR RSTB RDONE SAEIN RMATCH PRE_N WLEN RWL WDEN CLEN SAE VDD VSS

* ACCESS GATE
XACC ACC RSTB VSS VSS VDD VDD GO sky130_fd_sc_hd__and2_1
XSTART CLK GO VSS VSS VDD VDD START sky130_fd_sc_hd__and2_1

* PRECHARGE TIMER
* The timer starts from CLK and ACC together, so precharge lasts the same two delay gates
* (0.8 ns at tt, 1.45 ns at ss) however late the registered ACC arrives.
XD1A START VSS VSS VDD VDD D1A sky130_fd_sc_hd__dlygate4sd3_1
XD1B D1A VSS VSS VDD VDD D1 sky130_fd_sc_hd__dlygate4sd3_1
XD1N D1 VSS VSS VDD VDD D1N sky130_fd_sc_hd__inv_1

* WRITE TIMER
* Two more gates from the start of the access phase end the write pulse, at least three
* flip times at sf.
XD2A PH VSS VSS VDD VDD D2A sky130_fd_sc_hd__dlygate4sd3_1
XD2B D2A VSS VSS VDD VDD D2 sky130_fd_sc_hd__dlygate4sd3_1
XWEND WR D2 VSS VSS VDD VDD WENDN sky130_fd_sc_hd__nand2_1
XD2N D2 VSS VSS VDD VDD D2N sky130_fd_sc_hd__inv_1

* PRECHARGE
XPRE START D1N VSS VSS VDD VDD PRE_X sky130_fd_sc_hd__nand2_1
XPREB PRE_X VSS VSS VDD VDD PRE sky130_fd_sc_hd__inv_2
XPREN PRE VSS VSS VDD VDD PRE_N sky130_fd_sc_hd__inv_8

* ACCESS PHASE
* PRE_N itself gates the phase, so no enable can rise before the precharge devices are off.
XPH START D1 PRE_N VSS VSS VDD VDD PH sky130_fd_sc_hd__and3_1

* READ
XRWL PH RD SAEN VSS VSS VDD VDD RWL sky130_fd_sc_hd__and3_2

* WRITE
XWPH PH WR D2N VSS VSS VDD VDD WPH sky130_fd_sc_hd__and3_1
XWDEN WPH VSS VSS VDD VDD WDEN sky130_fd_sc_hd__buf_4

* WORD LINE ENABLE
* The sense amplifier settles its decision about 60 ps after SAE while the column keeps
* falling, so RMATCH waits two more inverters. Without them every code, code 0 too, read
* clean against the CALRD skew and the search found no failing code.
XMD1 RMATCH VSS VSS VDD VDD RMATCHN sky130_fd_sc_hd__inv_1
XMD2 RMATCHN VSS VSS VDD VDD RMATCH_LATE sky130_fd_sc_hd__inv_1

* SAEN also cuts WLEN directly, which ends the word line pulse one gate sooner.
XWLEN RMATCH_LATE RWL SAEN WPH VSS VSS VDD VDD WLEN_X sky130_fd_sc_hd__a31o_1
XWLENB WLEN_X VSS VSS VDD VDD WLEN sky130_fd_sc_hd__buf_8

* COLUMN LINE ENABLE
* The ends of the read and the write reach CLEN through a delay gate, and WLEN holds CLEN
* as well, so the column lines are released only after the word line is down.
XSLATE SAE VSS VSS VDD VDD SAE_LATE sky130_fd_sc_hd__dlygate4sd1_1
XSLATEN SAE_LATE VSS VSS VDD VDD SAEN_LATE sky130_fd_sc_hd__inv_1
XWLATE WENDN VSS VSS VDD VDD WENDN_LATE sky130_fd_sc_hd__dlygate4sd1_1
XCLEN START SAEN_LATE WENDN_LATE WLEN VSS VSS VDD VDD CLEN_X sky130_fd_sc_hd__a31o_1
XCLENB CLEN_X VSS VSS VDD VDD CLEN sky130_fd_sc_hd__buf_8

* SENSE ENABLE
* SAE is set only by a rising SAEIN while RWL is high, and is held clear while CLK is low
* or RSTB is low, so a late SAEIN from the last access can never fire it.
XSCLR CLK RSTB VSS VSS VDD VDD SCLRN sky130_fd_sc_hd__and2_1
XSAE SAEIN RWL SCLRN VSS VSS VDD VDD SAE sky130_fd_sc_hd__dfrtp_4
XSAEN SAE VSS VSS VDD VDD SAEN sky130_fd_sc_hd__inv_2
.ends sopc_timing
