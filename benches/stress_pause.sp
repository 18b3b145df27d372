* clock stopped for 20 ms low and 20 ms high with the supply up, each time followed by three cycles
.param pause_low=20m pause_high=40m
vdd vdd 0 pwl(0 0 100n {vdd})
vbench vbench 0 pwl(0 0 100n {vdd})
vtrim vtrim 0 pwl(0 0 100n {vtrim})

* inputs at full scale
vinp sourcep 0 1.0
vinn sourcen 0 0.2
rsourcep sourcep inp 50
rsourcen sourcen inn 50

* clock through the ramp, stopped low after the hold edge at 130 ns; three cycles from 20 ms,
* stopped high after the track edge at 20.00015 ms; three cycles from 40 ms
* The source drives an inverter, so it is high while clk is low.
vclock clocksource 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 30n 0 30.1n {vdd} 55n {vdd} 55.1n 0 80n 0 80.1n {vdd}
+ 105n {vdd} 105.1n 0 130n 0 130.1n {vdd}
+ {pause_low} {vdd} {pause_low+0.1n} 0 {pause_low+25n} 0 {pause_low+25.1n} {vdd}
+ {pause_low+50n} {vdd} {pause_low+50.1n} 0 {pause_low+75n} 0 {pause_low+75.1n} {vdd}
+ {pause_low+100n} {vdd} {pause_low+100.1n} 0 {pause_low+125n} 0 {pause_low+125.1n} {vdd}
+ {pause_low+150n} {vdd} {pause_low+150.1n} 0
+ {pause_high} 0 {pause_high+0.1n} {vdd} {pause_high+25n} {vdd} {pause_high+25.1n} 0
+ {pause_high+50n} 0 {pause_high+50.1n} {vdd} {pause_high+75n} {vdd} {pause_high+75.1n} 0
+ {pause_high+100n} 0 {pause_high+100.1n} {vdd} {pause_high+125n} {vdd} {pause_high+125.1n} 0
+ {pause_high+150n} 0 {pause_high+150.1n} {vdd})
xclock clk clocksource vbench 0 sg13g2_inv_2

vhigh high 0 {vdd}
xlow low high vbench 0 sg13g2_inv_2

* device under test, controller held by tie cells because it stays idle in normal mode
xdut vdd 0 vtrim inp inn holdp holdn clk low low low low low cabhold_normal

* loads
xcomparatorp 0 holdp 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
xcomparatorn 0 holdn 0 0 sg13_lv_nmos w=4u l=0.13u ng=1

* Steps of up to 10 us carry the pauses; every clock corner is a breakpoint, so the edges
* still start from short steps.
.option method=gear reltol=1e-4 noopiter rshunt=1e11 klu
.tran 100p {pause_high+200n} 0 10u
