* test-mode read of side P with N = 2 after a power-up, the input stepped to the other extreme during the hold
vdd vdd 0 pwl(0 0 500n {vdd})
vbench vbench 0 pwl(0 0 500n {vdd})
vtrim vtrim 0 pwl(0 0 500n {vtrim})

* inputs at full scale, swapped 5 ns into the hold
vinp sourcep 0 pwl(0 1.0 1435n 1.0 1435.2n 0.2)
vinn sourcen 0 pwl(0 0.2 1435n 0.2 1435.2n 1.0)
rsourcep sourcep inp 50
rsourcen sourcen inn 50

* clock running through the ramp, falling edges at 30 ns + k * 50 ns
vclock clocksource 0 pulse({vdd} 0 5n 100p 100p 24.9n 50n)
xclock clk clocksource vbench 0 sg13g2_inv_2

* reset held through the ramp and released at 520 ns, command shifted on the falling edges from 580 ns to 980 ns
vreset resetsource 0 pwl(0 {vdd} 520n {vdd} 520.1n 0)
xreset rst_n resetsource vbench 0 sg13g2_inv_2
vtestmode testsource 0 pwl(0 {vdd} 540n {vdd} 540.1n 0)
xtest test_en testsource vbench 0 sg13g2_inv_2
vsen sensource 0 pwl(0 {vdd} 555n {vdd} 555.1n 0 1005n 0 1005.1n {vdd})
xsen sen sensource vbench 0 sg13g2_inv_2
vsdi sdisource 0 pwl(0 {vdd} 905n {vdd} 905.1n 0 955n 0 955.1n {vdd})
xsdi sdi sdisource vbench 0 sg13g2_inv_2
vhigh high 0 {vdd}
xlow low high vbench 0 sg13g2_inv_2

* device under test, controller co-simulated
xdut vdd 0 vtrim inp inn holdp holdn clk low low low low low rst_n test_en sdi sen vtest hold_o cabhold_cosim

* loads
xcomparatorp 0 holdp 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
xcomparatorn 0 holdn 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
ctest vtest 0 20p

.option method=gear reltol=1e-4 noopiter rshunt=1e11 klu
.tran 100p 1600n
