* full-scale input steps from 50 ohm starting near the hold edge, 1 ns edges
vdd vdd 0 pwl(0 0 100n {vdd})
vbench vbench 0 pwl(0 0 100n {vdd})
vtrim vtrim 0 pwl(0 0 100n {vtrim})

* inputs swapped on every clock falling edge from 230 ns, two edges at each start time:
* 1 ns before, 0.5 ns and 0.25 ns before, at the edge, 0.25 ns and 0.5 ns after, 1 ns after
vinp sourcep 0 pwl(0 1.0 229n 1.0 230n 0.2 279n 0.2 280n 1.0
+ 329.5n 1.0 330.5n 0.2 379.5n 0.2 380.5n 1.0 429.75n 1.0 430.75n 0.2 479.75n 0.2 480.75n 1.0
+ 530n 1.0 531n 0.2 580n 0.2 581n 1.0
+ 630.25n 1.0 631.25n 0.2 680.25n 0.2 681.25n 1.0 730.5n 1.0 731.5n 0.2 780.5n 0.2 781.5n 1.0
+ 831n 1.0 832n 0.2 881n 0.2 882n 1.0)
vinn sourcen 0 pwl(0 0.2 229n 0.2 230n 1.0 279n 1.0 280n 0.2
+ 329.5n 0.2 330.5n 1.0 379.5n 1.0 380.5n 0.2 429.75n 0.2 430.75n 1.0 479.75n 1.0 480.75n 0.2
+ 530n 0.2 531n 1.0 580n 1.0 581n 0.2
+ 630.25n 0.2 631.25n 1.0 680.25n 1.0 681.25n 0.2 730.5n 0.2 731.5n 1.0 780.5n 1.0 781.5n 0.2
+ 831n 0.2 832n 1.0 881n 1.0 882n 0.2)
rsourcep sourcep inp 50
rsourcen sourcen inn 50

* clock running through the ramp, falling edges at 30 ns + k * 50 ns
vclock clocksource 0 pulse({vdd} 0 5n 100p 100p 24.9n 50n)
xclock clk clocksource vbench 0 sg13g2_inv_2
vhigh high 0 {vdd}
xlow low high vbench 0 sg13g2_inv_2

* device under test, controller held by tie cells because it stays idle in normal mode
xdut vdd 0 vtrim inp inn holdp holdn clk low low low low low cabhold_normal

* loads
xcomparatorp 0 holdp 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
xcomparatorn 0 holdn 0 0 sg13_lv_nmos w=4u l=0.13u ng=1

.option method=gear reltol=1e-4 noopiter rshunt=1e11 klu
.tran 100p 950n
