* supply ramp with clk parked high, then DC, input steps in holds and the tone
vdd vdd 0 pwl(0 0 500n {vdd})
vbench vbench 0 pwl(0 0 500n {vdd})
vtrim vtrim 0 {vtrim}

* inputs: DC full scale, steps 2 ns into the sixth and seventh holds, then the tone from 1000 ns
vinpdc dcp 0 pwl(0 1.0 882n 1.0 882.2n 0.2 932n 0.2 932.2n 1.0 1000n 1.0 1000.2n 0.6)
vinndc dcn 0 pwl(0 0.2 882n 0.2 882.2n 1.0 932n 1.0 932.2n 0.2 1000n 0.2 1000.2n 0.6)
vinpac sourcep dcp sin(0 0.4 4.84375meg 1000n)
vinnac sourcen dcn sin(0 -0.4 4.84375meg 1000n)
rsourcep sourcep inp 50
rsourcen sourcen inn 50

* clock parked high through the ramp, first falling edge at 630 ns
vclock clocksource 0 pulse(0 {vdd} 630n 100p 100p 24.9n 50n)
xclock clk clocksource vbench 0 sg13g2_inv_2
vhigh high 0 {vdd}
xlow low high vbench 0 sg13g2_inv_2

* device under test, controller held by tie cells because it stays idle in normal mode
xdut vdd 0 vtrim inp inn holdp holdn clk low low low low low cabhold_normal

* loads
xcomparatorp 0 holdp 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
xcomparatorn 0 holdn 0 0 sg13_lv_nmos w=4u l=0.13u ng=1

.option method=gear reltol=1e-4 noopiter rshunt=1e11 klu
.tran 100p 1500n
