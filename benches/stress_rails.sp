* core and clock generator alone with the inputs at the rails, as from an overloaded driver: power-up and four holds, input swapped between holds
vdd vdd 0 pwl(0 0 100n {vdd})
vbench vbench 0 pwl(0 0 100n {vdd})
vtrim vtrim 0 pwl(0 0 100n {vtrim})

* inputs at VDD and VSS, swapped 2 ns into the second hold and back 2 ns into the third
vinp sourcep 0 pwl(0 0 100n {vdd} 182n {vdd} 182.2n 0 232n 0 232.2n {vdd})
vinn sourcen 0 pwl(0 0 182n 0 182.2n {vdd} 232n {vdd} 232.2n 0)
rsourcep sourcep inp 50
rsourcen sourcen inn 50

* clock running through the ramp, falling edges at 30 ns + k * 50 ns
vclock clocksource 0 pulse({vdd} 0 5n 100p 100p 24.9n 50n)
xclock clk clocksource vbench 0 sg13g2_inv_2
vhigh high 0 {vdd}
xlow low high vbench 0 sg13g2_inv_2
xtiesample samp_en vdd 0 sg13g2_tiehi

* blocks under test
xdutclkgen clk samp_en trk trkb dis gndp dbl dblb stp vdd 0 cabhold_clkgen
xdutcore vdd 0 vtrim inp inn holdp holdn trk trkb dis gndp dbl dblb stp
+ low low low low low cabhold_core

* estimated wire loads as between the blocks of the top level, and comparator inputs
xwires holdp holdn tin trk trkb dis gndp dbl dblb stp samp_en selp seln buf_en 0 cabhold_wires
xcomparatorp 0 holdp 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
xcomparatorn 0 holdn 0 0 sg13_lv_nmos w=4u l=0.13u ng=1

.option method=gear reltol=1e-4 noopiter rshunt=1e11 klu
.tran 100p 330n
