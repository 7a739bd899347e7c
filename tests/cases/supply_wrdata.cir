* generator of supply_wrdata.txt, a committed test input: run ngspice -b supply_wrdata.cir in this folder
vvdd vdd 0 1.8
rload vdd 0 1k
vclk clk 0 pulse(0 1.8 0 50p 50p 0.95n 2n)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 100p 10n
wrdata supply_wrdata.txt v(clk) i(vvdd)
.endc
.end
