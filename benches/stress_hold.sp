* supply ramp with clk parked low, then a few cycles at full scale
vdd vdd 0 pwl(0 0 500n {vdd})
vbench vbench 0 pwl(0 0 500n {vdd})
vtrim vtrim 0 {vtrim}

* inputs at full scale
vinp sourcep 0 1.0
vinn sourcen 0 0.2
rsourcep sourcep inp 50
rsourcen sourcen inn 50

* clock parked low through the ramp, first rising edge at 605 ns
vclock clocksource 0 pulse({vdd} 0 605n 100p 100p 24.9n 50n)
xclock clk clocksource vbench 0 sg13g2_inv_2

vhigh high 0 {vdd}
xlow low high vbench 0 sg13g2_inv_2

* device under test
xdut vdd 0 vtrim inp inn holdp holdn clk low low low low low cabhold_normal

* loads
xcomparatorp 0 holdp 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
xcomparatorn 0 holdn 0 0 sg13_lv_nmos w=4u l=0.13u ng=1

.option method=gear reltol=1e-4 noopiter rshunt=1e11 klu
.tran 100p 800n
