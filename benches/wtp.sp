sopclasram write trip point of one bitcell, with and without column line assist

* CELL UNDER TEST
xc bl blb cl clb wl vdd 0 sopc_bitcell

* SUPPLY AND WORD LINE
vdd vdd 0 {vdd}
vwl wl 0 {vdd}

* SWEPT LINES
* One transient with four slow ramps so the cell carries its state from each write into
* the next: CLA on BLB (Q 0 to 1), CLA on BL (Q 1 to 0), then the same two with CL and CLB
* at ground. A ramp takes 2 us, slow enough that the flip lags the fold by under 1 mV.
.param ramp=2u
.param t1=50n t2={t1+ramp} t3={t2+50n}
.param t4={t3+100n} t5={t4+ramp} t6={t5+50n}
.param t7={t6+100n} t8={t7+ramp} t9={t8+50n}
.param t10={t9+100n} t11={t10+ramp} t12={t11+50n}
.param tend={t12+100n}
vblb blb 0 pwl(0 {vdd} {t1} {vdd} {t2} 0 {t3} {vdd} {t7} {vdd} {t8} 0 {t9} {vdd})
vbl bl 0 pwl(0 {vdd} {t4} {vdd} {t5} 0 {t6} {vdd} {t10} {vdd} {t11} 0 {t12} {vdd})

* Column lines follow their bitlines for the first two ramps and are then grounded; the
* step to ground sits between ramps, at t6 + 50 ns, with the cell holding Q = 0.
.param tcl={t6+50n}
vclb clb 0 pwl(0 {vdd} {t1} {vdd} {t2} 0 {t3} {vdd} {tcl} {vdd} {tcl+1n} 0)
vcl cl 0 pwl(0 {vdd} {t4} {vdd} {t5} 0 {t6} {vdd} {tcl} {vdd} {tcl+1n} 0)

* STARTING STATE
.ic v(xc.q)=0 v(xc.qb)={vdd}

* Gear integration, because trapezoidal ringing near the fold flipped a sample at sf 55 mV
* before the trip point that a DC sweep along the held state gives.
.options method=gear
.save v(vdd) v(bl) v(blb) v(cl) v(clb) v(xc.q) v(xc.qb)
.tran 1n {tend}

.control
run
write wtp.raw v(vdd) v(bl) v(blb) v(cl) v(clb) v(xc.q) v(xc.qb)
.endc

.end
