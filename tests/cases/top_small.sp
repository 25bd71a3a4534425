small transient written as a raw file for the post's failure tests
vclk clk 0 pulse(0 1.8 1n 0.1n 0.1n 4n 10n)
rload clk q0 1k
cload q0 0 1p
.control
tran 0.1n 30n
write $inputdir/top.raw v(clk) v(q0)
.endc
.end
