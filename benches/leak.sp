sopclasram array standby leakage, word lines low, bitlines and column lines floating

.include cells/sopc_array.spice

* SUPPLIES
* Each array has its own supply so its current is read alone; the word line drivers sit on
* a third one.
vchecker vdd_checker 0 {vdd}
vzero vdd_zero 0 {vdd}
vdriver vdd_driver 0 {vdd}

* CHECKERBOARD ARRAY
xchecker
+ wlc0 wlc1 wlc2 wlc3 wlc4 wlc5 wlc6 wlc7 wlc8 wlc9 wlc10 wlc11 wlc12 wlc13 wlc14 wlc15
+ blc0 blc1 blc2 blc3 blc4 blc5 blc6 blc7 blc8 blc9 blc10 blc11 blc12 blc13 blc14 blc15
+ blbc0 blbc1 blbc2 blbc3 blbc4 blbc5 blbc6 blbc7 blbc8 blbc9 blbc10 blbc11 blbc12 blbc13 blbc14 blbc15
+ clc0 clc1 clc2 clc3 clc4 clc5 clc6 clc7 clc8 clc9 clc10 clc11 clc12 clc13 clc14 clc15
+ clbc0 clbc1 clbc2 clbc3 clbc4 clbc5 clbc6 clbc7 clbc8 clbc9 clbc10 clbc11 clbc12 clbc13 clbc14 clbc15
+ vdd_checker 0 sopc_array
.include benches/state/leak_checker.spice

* ALL-ZERO ARRAY
xzero
+ wlz0 wlz1 wlz2 wlz3 wlz4 wlz5 wlz6 wlz7 wlz8 wlz9 wlz10 wlz11 wlz12 wlz13 wlz14 wlz15
+ blz0 blz1 blz2 blz3 blz4 blz5 blz6 blz7 blz8 blz9 blz10 blz11 blz12 blz13 blz14 blz15
+ blbz0 blbz1 blbz2 blbz3 blbz4 blbz5 blbz6 blbz7 blbz8 blbz9 blbz10 blbz11 blbz12 blbz13 blbz14 blbz15
+ clz0 clz1 clz2 clz3 clz4 clz5 clz6 clz7 clz8 clz9 clz10 clz11 clz12 clz13 clz14 clz15
+ clbz0 clbz1 clbz2 clbz3 clbz4 clbz5 clbz6 clbz7 clbz8 clbz9 clbz10 clbz11 clbz12 clbz13 clbz14 clbz15
+ vdd_zero 0 sopc_array
.include benches/state/leak_zero.spice

* WORD LINE DRIVERS
* Kit inverters with their inputs high hold every word line low.
xdriverc0 vdd_driver 0 0 vdd_driver vdd_driver wlc0 sky130_fd_sc_hd__inv_2
xdriverc1 vdd_driver 0 0 vdd_driver vdd_driver wlc1 sky130_fd_sc_hd__inv_2
xdriverc2 vdd_driver 0 0 vdd_driver vdd_driver wlc2 sky130_fd_sc_hd__inv_2
xdriverc3 vdd_driver 0 0 vdd_driver vdd_driver wlc3 sky130_fd_sc_hd__inv_2
xdriverc4 vdd_driver 0 0 vdd_driver vdd_driver wlc4 sky130_fd_sc_hd__inv_2
xdriverc5 vdd_driver 0 0 vdd_driver vdd_driver wlc5 sky130_fd_sc_hd__inv_2
xdriverc6 vdd_driver 0 0 vdd_driver vdd_driver wlc6 sky130_fd_sc_hd__inv_2
xdriverc7 vdd_driver 0 0 vdd_driver vdd_driver wlc7 sky130_fd_sc_hd__inv_2
xdriverc8 vdd_driver 0 0 vdd_driver vdd_driver wlc8 sky130_fd_sc_hd__inv_2
xdriverc9 vdd_driver 0 0 vdd_driver vdd_driver wlc9 sky130_fd_sc_hd__inv_2
xdriverc10 vdd_driver 0 0 vdd_driver vdd_driver wlc10 sky130_fd_sc_hd__inv_2
xdriverc11 vdd_driver 0 0 vdd_driver vdd_driver wlc11 sky130_fd_sc_hd__inv_2
xdriverc12 vdd_driver 0 0 vdd_driver vdd_driver wlc12 sky130_fd_sc_hd__inv_2
xdriverc13 vdd_driver 0 0 vdd_driver vdd_driver wlc13 sky130_fd_sc_hd__inv_2
xdriverc14 vdd_driver 0 0 vdd_driver vdd_driver wlc14 sky130_fd_sc_hd__inv_2
xdriverc15 vdd_driver 0 0 vdd_driver vdd_driver wlc15 sky130_fd_sc_hd__inv_2
xdriverz0 vdd_driver 0 0 vdd_driver vdd_driver wlz0 sky130_fd_sc_hd__inv_2
xdriverz1 vdd_driver 0 0 vdd_driver vdd_driver wlz1 sky130_fd_sc_hd__inv_2
xdriverz2 vdd_driver 0 0 vdd_driver vdd_driver wlz2 sky130_fd_sc_hd__inv_2
xdriverz3 vdd_driver 0 0 vdd_driver vdd_driver wlz3 sky130_fd_sc_hd__inv_2
xdriverz4 vdd_driver 0 0 vdd_driver vdd_driver wlz4 sky130_fd_sc_hd__inv_2
xdriverz5 vdd_driver 0 0 vdd_driver vdd_driver wlz5 sky130_fd_sc_hd__inv_2
xdriverz6 vdd_driver 0 0 vdd_driver vdd_driver wlz6 sky130_fd_sc_hd__inv_2
xdriverz7 vdd_driver 0 0 vdd_driver vdd_driver wlz7 sky130_fd_sc_hd__inv_2
xdriverz8 vdd_driver 0 0 vdd_driver vdd_driver wlz8 sky130_fd_sc_hd__inv_2
xdriverz9 vdd_driver 0 0 vdd_driver vdd_driver wlz9 sky130_fd_sc_hd__inv_2
xdriverz10 vdd_driver 0 0 vdd_driver vdd_driver wlz10 sky130_fd_sc_hd__inv_2
xdriverz11 vdd_driver 0 0 vdd_driver vdd_driver wlz11 sky130_fd_sc_hd__inv_2
xdriverz12 vdd_driver 0 0 vdd_driver vdd_driver wlz12 sky130_fd_sc_hd__inv_2
xdriverz13 vdd_driver 0 0 vdd_driver vdd_driver wlz13 sky130_fd_sc_hd__inv_2
xdriverz14 vdd_driver 0 0 vdd_driver vdd_driver wlz14 sky130_fd_sc_hd__inv_2
xdriverz15 vdd_driver 0 0 vdd_driver vdd_driver wlz15 sky130_fd_sc_hd__inv_2

* The operating point under .ic solves the floating lines to the voltages where their
* leakage balances, so they start settled; the current is still read late, from 0.8 us to 1 us.
* KLU solves the two extracted arrays in 87 s where the default solver took 631 s.
.options klu
.tran 10n 1u

* Measures are control commands, because ngspice in batch mode keeps no vector of a
* .meas line and runs the analysis a second time for it.
.control
save i(vchecker) i(vzero) xchecker.xr0c1_q xchecker.xr0c1_qb
run
meas tran i_checker avg i(vchecker) from=0.8u to=1u
meas tran i_zero avg i(vzero) from=0.8u to=1u
let i_checker_na = -1e9 * i_checker
let i_zero_na = -1e9 * i_zero
let i_array_na = ((i_checker_na + i_zero_na) + abs(i_checker_na - i_zero_na)) / 2
print i_checker_na i_zero_na i_array_na
let held = v(xchecker.xr0c1_q) - v(xchecker.xr0c1_qb)
let q_minus_qb_v = held[length(held) - 1]
print q_minus_qb_v
.endc

.end
