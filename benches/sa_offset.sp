sa_offset: sense amplifier decision flip, CALRD low then high

* SUPPLY
vdd vdd 0 {vdd}

* BITLINE-LIKE INPUTS
* SAP minus SAN ramps 0.5 mV a cycle from -60 mV to +60 mV with CALRD low, then from
* -10 mV to +170 mV with CALRD high. Only the side that reads low leaves VDD, as in a read.
vbl srcp 0 pwl(0 {vdd-0.06} 10n {vdd-0.06} 250n {vdd} 491.5n {vdd} 491.6n {vdd-0.01} 500n {vdd-0.01} 540n {vdd})
vblb srcn 0 pwl(0 {vdd} 250n {vdd} 490n {vdd-0.06} 491.5n {vdd-0.06} 491.6n {vdd} 540n {vdd} 1220n {vdd-0.17})
rbl srcp bl 1k
rblb srcn blb 1k
cbl bl 0 50f
cblb blb 0 50f

* COLUMN MUX, COLUMN 0 SELECTED
xmux bl blb vdd vdd rsel0_n rsel1_n sap san vdd sopc_colmux
xrsel0 0 0 0 vdd vdd rsel0_n sky130_fd_sc_hd__buf_2
xrsel1 vdd 0 0 vdd vdd rsel1_n sky130_fd_sc_hd__buf_2

* CONTROLS
vclk clk 0 pulse(0 {vdd} 10n 100p 100p 0.9n 2n)
xsae clk 0 0 vdd vdd sae sky130_fd_sc_hd__clkbuf_4
vcal calin 0 pwl(0 0 491.3n 0 491.4n {vdd})
xcal calin 0 0 vdd vdd calrd sky130_fd_sc_hd__buf_2
vrst rstin 0 pwl(0 0 5n 0 5.1n {vdd})
xrst rstin 0 0 vdd vdd rstb sky130_fd_sc_hd__buf_2

* SENSE AMPLIFIER AND Q LOAD
xsa sap san sae calrd rstb q vdd 0 sopc_sense_amp
xqinv q 0 0 vdd vdd qb sky130_fd_sc_hd__inv_2
xqgate q vdd 0 0 vdd vdd qn sky130_fd_sc_hd__nand2_1
cq q 0 10f

.ic v(xsa.ql)=0 v(xsa.qlb)={vdd}

.control
save v(vdd) v(sap) v(san) v(sae) v(calrd) v(q)
tran 20p 1222n
write sa_offset.raw v(vdd) v(sap) v(san) v(sae) v(calrd) v(q)
.endc

.end
