trim: self-timing and code sweep on one read column
.include ../cells/sopc_timing.spice

* SUPPLY
vdd vdd 0 {vdd}

* CLOCK
* CLK rises at 10 ns and every 20 ns after. Register inputs change at CLK falling.
vclk clk_src 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
xclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4

* REGISTER INPUTS
* Edge 1 leaves reset, edges 2 to 17 read row 0 at codes 0 to 15, edge 18 reads again at
* code 15, edge 19 writes, edge 20 reads, edge 21 is idle and edge 22 reads at code 15.
* ACC_NEXT is the access of the coming edge, as the control logic gives it, and is not
* registered.
vpor por_src 0 pwl(0 0 5n 0 5.1n {vdd})
vrstb rstb_src 0 pwl(0 0 20n 0 20.1n {vdd})
vacc acc_src 0 pwl(0 0 40n 0 40.1n {vdd} 420n {vdd} 420.1n 0 440n 0 440.1n {vdd} 460n {vdd} 460.1n 0)
vrd rd_src 0 pwl(0 0 40n 0 40.1n {vdd} 380n {vdd} 380.1n 0 400n 0 400.1n {vdd} 420n {vdd} 420.1n 0
+ 440n 0 440.1n {vdd} 460n {vdd} 460.1n 0)
vwr wr_src 0 pwl(0 0 380n 0 380.1n {vdd} 400n {vdd} 400.1n 0)
vrow row_src 0 pwl(0 0 40n 0 40.1n {vdd})
vt0 t0_src 0 pwl(0 0 60n 0 60.1n {vdd} 80n {vdd} 80.1n 0 100n 0 100.1n {vdd} 120n {vdd} 120.1n 0
+ 140n 0 140.1n {vdd} 160n {vdd} 160.1n 0 180n 0 180.1n {vdd} 200n {vdd} 200.1n 0 220n 0 220.1n {vdd}
+ 240n {vdd} 240.1n 0 260n 0 260.1n {vdd} 280n {vdd} 280.1n 0 300n 0 300.1n {vdd} 320n {vdd} 320.1n 0
+ 340n 0 340.1n {vdd})
vt1 t1_src 0 pwl(0 0 80n 0 80.1n {vdd} 120n {vdd} 120.1n 0 160n 0 160.1n {vdd} 200n {vdd} 200.1n 0
+ 240n 0 240.1n {vdd} 280n {vdd} 280.1n 0 320n 0 320.1n {vdd})
vt2 t2_src 0 pwl(0 0 120n 0 120.1n {vdd} 200n {vdd} 200.1n 0 280n 0 280.1n {vdd})
vt3 t3_src 0 pwl(0 0 200n 0 200.1n {vdd})
vlow low_src 0 0
vhigh high_src 0 {vdd}

xbpor por_src 0 0 vdd vdd por sky130_fd_sc_hd__buf_2
xbrstb rstb_src 0 0 vdd vdd rstb_d sky130_fd_sc_hd__buf_2
xbacc acc_src 0 0 vdd vdd acc_next sky130_fd_sc_hd__buf_2
xbrd rd_src 0 0 vdd vdd rd_d sky130_fd_sc_hd__buf_2
xbwr wr_src 0 0 vdd vdd wr_d sky130_fd_sc_hd__buf_2
xbrow row_src 0 0 vdd vdd row_d sky130_fd_sc_hd__buf_2
xbt0 t0_src 0 0 vdd vdd t0_d sky130_fd_sc_hd__buf_2
xbt1 t1_src 0 0 vdd vdd t1_d sky130_fd_sc_hd__buf_2
xbt2 t2_src 0 0 vdd vdd t2_d sky130_fd_sc_hd__buf_2
xbt3 t3_src 0 0 vdd vdd t3_d sky130_fd_sc_hd__buf_2
xblow low_src 0 0 vdd vdd low sky130_fd_sc_hd__buf_2
xbhigh high_src 0 0 vdd vdd high sky130_fd_sc_hd__buf_2

xfrstb clk rstb_d por 0 0 vdd vdd rstb sky130_fd_sc_hd__dfrtp_1
xfrd clk rd_d por 0 0 vdd vdd rd sky130_fd_sc_hd__dfrtp_1
xfwr clk wr_d por 0 0 vdd vdd wr sky130_fd_sc_hd__dfrtp_1
xfrow clk row_d por 0 0 vdd vdd row0 sky130_fd_sc_hd__dfrtp_1
xft0 clk t0_d por 0 0 vdd vdd trim0 sky130_fd_sc_hd__dfrtp_1
xft1 clk t1_d por 0 0 vdd vdd trim1 sky130_fd_sc_hd__dfrtp_1
xft2 clk t2_d por 0 0 vdd vdd trim2 sky130_fd_sc_hd__dfrtp_1
xft3 clk t3_d por 0 0 vdd vdd trim3 sky130_fd_sc_hd__dfrtp_1

* SELF-TIMING
* The timer has a supply of its own, so that its energy can be read apart.
vtimer vdd_timer 0 {vdd}
xtiming clk acc_next rd wr rstb rdone saein rmatch pre_n wlen rwl wden clen sae vdd_timer 0 sopc_timing
xreplica rwl rdone vdd 0 sopc_replica
xdelay rdone trim0 trim1 trim2 trim3 rmatch saein vdd 0 sopc_delay_line

* WORD LINE DRIVERS
* Row 0 is driven. The other 15 drivers load WLEN and keep their word lines low.
xwl0 row0 wlen wl0 vdd 0 sopc_wl_driver
xwl1 low wlen wl1 vdd 0 sopc_wl_driver
xwl2 low wlen wl2 vdd 0 sopc_wl_driver
xwl3 low wlen wl3 vdd 0 sopc_wl_driver
xwl4 low wlen wl4 vdd 0 sopc_wl_driver
xwl5 low wlen wl5 vdd 0 sopc_wl_driver
xwl6 low wlen wl6 vdd 0 sopc_wl_driver
xwl7 low wlen wl7 vdd 0 sopc_wl_driver
xwl8 low wlen wl8 vdd 0 sopc_wl_driver
xwl9 low wlen wl9 vdd 0 sopc_wl_driver
xwl10 low wlen wl10 vdd 0 sopc_wl_driver
xwl11 low wlen wl11 vdd 0 sopc_wl_driver
xwl12 low wlen wl12 vdd 0 sopc_wl_driver
xwl13 low wlen wl13 vdd 0 sopc_wl_driver
xwl14 low wlen wl14 vdd 0 sopc_wl_driver
xwl15 low wlen wl15 vdd 0 sopc_wl_driver

* READ COLUMN
* Row 0 stores Q = 0, so BL falls and BLB stays high.
xr0c0 bl blb cl clb wl0 vdd 0 sopc_bitcell
xr1c0 bl blb cl clb wl1 vdd 0 sopc_bitcell
xr2c0 bl blb cl clb wl2 vdd 0 sopc_bitcell
xr3c0 bl blb cl clb wl3 vdd 0 sopc_bitcell
xr4c0 bl blb cl clb wl4 vdd 0 sopc_bitcell
xr5c0 bl blb cl clb wl5 vdd 0 sopc_bitcell
xr6c0 bl blb cl clb wl6 vdd 0 sopc_bitcell
xr7c0 bl blb cl clb wl7 vdd 0 sopc_bitcell
xr8c0 bl blb cl clb wl8 vdd 0 sopc_bitcell
xr9c0 bl blb cl clb wl9 vdd 0 sopc_bitcell
xr10c0 bl blb cl clb wl10 vdd 0 sopc_bitcell
xr11c0 bl blb cl clb wl11 vdd 0 sopc_bitcell
xr12c0 bl blb cl clb wl12 vdd 0 sopc_bitcell
xr13c0 bl blb cl clb wl13 vdd 0 sopc_bitcell
xr14c0 bl blb cl clb wl14 vdd 0 sopc_bitcell
xr15c0 bl blb cl clb wl15 vdd 0 sopc_bitcell
xpre0 bl blb pre_n vdd sopc_precharge
xhcl cl clen 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhclb clb clen 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The enable inverters of the 16 column line drivers, as one pair of gates.
xclenp clenn clen vdd vdd sky130_fd_pr__pfet_01v8 w=10.24 l=0.15 ad=2.9696 as=2.9696 pd=21.06 ps=21.06
xclenn clenn clen 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02

* ROW 0 IN THE OTHER COLUMNS
* The 15 other cells of row 0 share one set of lines with 15 columns of wire, so they load
* the word line, PRE_N and CLEN as the full row does. Each column line driver holds its
* lines through two 2 um gates on CLEN.
xr0c1 dbl dblb dcl dclb wl0 vdd 0 sopc_bitcell
xr0c2 dbl dblb dcl dclb wl0 vdd 0 sopc_bitcell
xr0c3 dbl dblb dcl dclb wl0 vdd 0 sopc_bitcell
xr0c4 dbl dblb dcl dclb wl0 vdd 0 sopc_bitcell
xr0c5 dbl dblb dcl dclb wl0 vdd 0 sopc_bitcell
xr0c6 dbl dblb dcl dclb wl0 vdd 0 sopc_bitcell
xr0c7 dbl dblb dcl dclb wl0 vdd 0 sopc_bitcell
xr0c8 dbl dblb dcl dclb wl0 vdd 0 sopc_bitcell
xr0c9 dbl dblb dcl dclb wl0 vdd 0 sopc_bitcell
xr0c10 dbl dblb dcl dclb wl0 vdd 0 sopc_bitcell
xr0c11 dbl dblb dcl dclb wl0 vdd 0 sopc_bitcell
xr0c12 dbl dblb dcl dclb wl0 vdd 0 sopc_bitcell
xr0c13 dbl dblb dcl dclb wl0 vdd 0 sopc_bitcell
xr0c14 dbl dblb dcl dclb wl0 vdd 0 sopc_bitcell
xr0c15 dbl dblb dcl dclb wl0 vdd 0 sopc_bitcell
xpre1 dbl dblb pre_n vdd sopc_precharge
xpre2 dbl dblb pre_n vdd sopc_precharge
xpre3 dbl dblb pre_n vdd sopc_precharge
xpre4 dbl dblb pre_n vdd sopc_precharge
xpre5 dbl dblb pre_n vdd sopc_precharge
xpre6 dbl dblb pre_n vdd sopc_precharge
xpre7 dbl dblb pre_n vdd sopc_precharge
xpre8 dbl dblb pre_n vdd sopc_precharge
xpre9 dbl dblb pre_n vdd sopc_precharge
xpre10 dbl dblb pre_n vdd sopc_precharge
xpre11 dbl dblb pre_n vdd sopc_precharge
xpre12 dbl dblb pre_n vdd sopc_precharge
xpre13 dbl dblb pre_n vdd sopc_precharge
xpre14 dbl dblb pre_n vdd sopc_precharge
xpre15 dbl dblb pre_n vdd sopc_precharge
xhd1 dcl clen 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhd2 dcl clen 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhd3 dcl clen 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhd4 dcl clen 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhd5 dcl clen 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhd6 dcl clen 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhd7 dcl clen 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhd8 dcl clen 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhd9 dcl clen 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhd10 dcl clen 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhd11 dcl clen 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhd12 dcl clen 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhd13 dcl clen 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhd14 dcl clen 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhd15 dcl clen 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhdb1 dclb clen 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhdb2 dclb clen 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhdb3 dclb clen 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhdb4 dclb clen 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhdb5 dclb clen 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhdb6 dclb clen 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhdb7 dclb clen 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhdb8 dclb clen 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhdb9 dclb clen 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhdb10 dclb clen 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhdb11 dclb clen 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhdb12 dclb clen 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhdb13 dclb clen 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhdb14 dclb clen 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhdb15 dclb clen 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIRE ESTIMATES
* Word lines as extracted from the drawn array, and each enable across the array at about
* 0.2 fF/um of met2.
cbl bl 0 8f
cblb blb 0 8f
ccl cl 0 8f
cclb clb 0 8f
cdbl dbl 0 120f
cdblb dblb 0 120f
cdcl dcl 0 120f
cdclb dclb 0 120f
cwl0 wl0 0 37.8f
cwl1 wl1 0 37.8f
cwl2 wl2 0 37.8f
cwl3 wl3 0 37.8f
cwl4 wl4 0 37.8f
cwl5 wl5 0 37.8f
cwl6 wl6 0 37.8f
cwl7 wl7 0 37.8f
cwl8 wl8 0 37.8f
cwl9 wl9 0 37.8f
cwl10 wl10 0 37.8f
cwl11 wl11 0 37.8f
cwl12 wl12 0 37.8f
cwl13 wl13 0 37.8f
cwl14 wl14 0 37.8f
cwl15 wl15 0 37.8f
cpre_n pre_n 0 30f
cclen clen 0 30f
csae sae 0 30f
cwden wden 0 30f
cwlen wlen 0 8f

* SENSE PATH
* Column 0 of the pair is selected on reads. The mux is crossed and CALRD is high, so the
* stored 0 reaches the amplifier as a 1 against the skew, as in the search, and Q shows
* whether the read at each code passes. Seven more amplifiers load SAE.
xrsel0 high rd 0 0 vdd vdd rsel0_n sky130_fd_sc_hd__nand2_2
xrsel1 low rd 0 0 vdd vdd rsel1_n sky130_fd_sc_hd__nand2_2
xmux blb bl dblb dbl rsel0_n rsel1_n sap san vdd sopc_colmux
xsa sap san sae high rstb q vdd 0 sopc_sense_amp
xqload q 0 0 vdd vdd q_load sky130_fd_sc_hd__inv_2
cq q 0 10f
xsa1 vdd vdd sae low rstb q1 vdd 0 sopc_sense_amp
xsa2 vdd vdd sae low rstb q2 vdd 0 sopc_sense_amp
xsa3 vdd vdd sae low rstb q3 vdd 0 sopc_sense_amp
xsa4 vdd vdd sae low rstb q4 vdd 0 sopc_sense_amp
xsa5 vdd vdd sae low rstb q5 vdd 0 sopc_sense_amp
xsa6 vdd vdd sae low rstb q6 vdd 0 sopc_sense_amp
xsa7 vdd vdd sae low rstb q7 vdd 0 sopc_sense_amp

* WRITE DRIVER LOAD ON WDEN
* Stand-in for eight write drivers: the 2 um enable device of each.
xwd1 0 wden 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwd2 0 wden 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwd3 0 wden 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwd4 0 wden 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwd5 0 wden 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwd6 0 wden 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwd7 0 wden 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwd8 0 wden 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CELL STATES
.ic v(xr0c0.q)=0 v(xr0c0.qb)={vdd}
.ic v(xr1c0.q)={vdd} v(xr1c0.qb)=0 v(xr2c0.q)=0 v(xr2c0.qb)={vdd}
.ic v(xr3c0.q)={vdd} v(xr3c0.qb)=0 v(xr4c0.q)=0 v(xr4c0.qb)={vdd}
.ic v(xr5c0.q)={vdd} v(xr5c0.qb)=0 v(xr6c0.q)=0 v(xr6c0.qb)={vdd}
.ic v(xr7c0.q)={vdd} v(xr7c0.qb)=0 v(xr8c0.q)=0 v(xr8c0.qb)={vdd}
.ic v(xr9c0.q)={vdd} v(xr9c0.qb)=0 v(xr10c0.q)=0 v(xr10c0.qb)={vdd}
.ic v(xr11c0.q)={vdd} v(xr11c0.qb)=0 v(xr12c0.q)=0 v(xr12c0.qb)={vdd}
.ic v(xr13c0.q)={vdd} v(xr13c0.qb)=0 v(xr14c0.q)=0 v(xr14c0.qb)={vdd}
.ic v(xr15c0.q)={vdd} v(xr15c0.qb)=0
.ic v(xr0c1.q)=0 v(xr0c1.qb)={vdd} v(xr0c2.q)=0 v(xr0c2.qb)={vdd}
.ic v(xr0c3.q)=0 v(xr0c3.qb)={vdd} v(xr0c4.q)=0 v(xr0c4.qb)={vdd}
.ic v(xr0c5.q)=0 v(xr0c5.qb)={vdd} v(xr0c6.q)=0 v(xr0c6.qb)={vdd}
.ic v(xr0c7.q)=0 v(xr0c7.qb)={vdd} v(xr0c8.q)=0 v(xr0c8.qb)={vdd}
.ic v(xr0c9.q)=0 v(xr0c9.qb)={vdd} v(xr0c10.q)=0 v(xr0c10.qb)={vdd}
.ic v(xr0c11.q)=0 v(xr0c11.qb)={vdd} v(xr0c12.q)=0 v(xr0c12.qb)={vdd}
.ic v(xr0c13.q)=0 v(xr0c13.qb)={vdd} v(xr0c14.q)=0 v(xr0c14.qb)={vdd}
.ic v(xr0c15.q)=0 v(xr0c15.qb)={vdd}
.ic v(bl)={vdd} v(blb)={vdd} v(dbl)={vdd} v(dblb)={vdd}

.options klu trtol=1

.control
save v(clk) v(acc_next) v(rd) v(wr) v(rstb) v(trim0) v(trim1) v(trim2) v(trim3)
+ v(pre_n) v(rwl) v(wlen) v(wden) v(clen) v(sae) v(rdone) v(saein) v(xreplica.rbl)
+ v(wl0) v(bl) v(blb) v(cl) v(clb) v(q) v(vdd_timer) i(vtimer)
tran 100p 470n
write trim.raw v(clk) v(acc_next) v(rd) v(wr) v(rstb) v(trim0) v(trim1) v(trim2) v(trim3)
+ v(pre_n) v(rwl) v(wlen) v(wden) v(clen) v(sae) v(rdone) v(saein) v(xreplica.rbl)
+ v(wl0) v(bl) v(blb) v(cl) v(clb) v(q)

* TIMER POWER
* The write at edge 19 and the read at edge 20, as the power window of the macro
* alternates them at 50 MHz. The loads of the enables are charged from this supply too.
meas tran timer_charge integ i(vtimer) from=390n to=430n
let p_timer_uw = -1e6 * timer_charge * v(vdd_timer)[0] / 40e-9
print p_timer_uw
.endc

.end
