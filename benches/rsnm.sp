sopclasram read static noise margin of the bitcell, butterfly at the read bias

.include cells/sopc_bitcell.spice

* READ BIAS
vdd vdd 0 {vdd}
vwl wl 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vcl cl 0 0
vclb clb 0 0

* OPEN LOOP
* Two halves of one cell, each with its own devices, driven from one swept input: xq
* gives Q from QB, xqb gives QB from Q.
vin in 0 0
xq in q bl cl wl vdd 0 sopc_bitcell_half
xqb in qb blb clb wl vdd 0 sopc_bitcell_half

* The listed cell, whole, at the same bias. Its state does not enter the figure.
xc bl blb cl clb wl vdd 0 sopc_bitcell
.nodeset v(xc.q)=0 v(xc.qb)={vdd}

.dc vin 0 {vdd} 5m

.control
run
write rsnm.raw v(in) v(q) v(qb)
.endc

.end
