* slow supply ramp with clk standing low, then three cycles from 1 ms after it
* The row sets the ramp time (100 us and 1 ms).
.param first={ramp+1m}
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vbench vbench 0 pwl(0 0 {ramp} {vdd})
vtrim vtrim 0 pwl(0 0 {ramp} {vtrim})

* inputs at full scale
vinp sourcep 0 1.0
vinn sourcen 0 0.2
rsourcep sourcep inp 50
rsourcen sourcen inn 50

* The source drives an inverter, so it rises with the supply while clk stands low. 0.3 ns edges.
vclock clocksource 0 pwl(0 0 {ramp} {vdd} {first} {vdd} {first+0.3n} 0
+ {first+25n} 0 {first+25.3n} {vdd} {first+50n} {vdd} {first+50.3n} 0
+ {first+75n} 0 {first+75.3n} {vdd} {first+100n} {vdd} {first+100.3n} 0
+ {first+125n} 0 {first+125.3n} {vdd})
xclock clk clocksource vbench 0 sg13g2_inv_2
vhigh high 0 pwl(0 0 {ramp} {vdd})
xlow low high vbench 0 sg13g2_inv_2

* device under test, controller held by tie cells because it stays idle in normal mode
xdut vdd 0 vtrim inp inn holdp holdn clk low low low low low cabhold_normal

* loads
xcomparatorp 0 holdp 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
xcomparatorn 0 holdn 0 0 sg13_lv_nmos w=4u l=0.13u ng=1

* Steps of up to a hundredth of the ramp carry the ramp and the wait; every clock corner is a
* breakpoint, so the edges start from short steps.
.option method=gear reltol=1e-4 noopiter rshunt=1e11 klu
.tran 100p {first+160n} 0 {ramp/100}
