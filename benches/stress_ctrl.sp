* controller alone as kit-cell transistors: power-up, reset and a few test-mode cycles
vdd vdd 0 pwl(0 0 200n {vdd})
vbench vbench 0 pwl(0 0 200n {vdd})

* clock running through the ramp, falling edges at 30 ns + k * 50 ns
vclock clocksource 0 pulse({vdd} 0 5n 100p 100p 24.9n 50n)
xclock clk clocksource vbench 0 sg13g2_inv_2

* reset released at 220 ns, test mode from 240 ns, bits shifted on the falling edges from 280 ns to 480 ns
vreset resetsource 0 pwl(0 {vdd} 220n {vdd} 220.1n 0)
xreset rst_n resetsource vbench 0 sg13g2_inv_2
vtestmode testsource 0 pwl(0 {vdd} 240n {vdd} 240.1n 0)
xtest test_en testsource vbench 0 sg13g2_inv_2
vsen sensource 0 pwl(0 {vdd} 255n {vdd} 255.1n 0 505n 0 505.1n {vdd})
xsen sen sensource vbench 0 sg13g2_inv_2
vsdi sdisource 0 pwl(0 {vdd} 305n {vdd} 305.1n 0 355n 0 355.1n {vdd} 405n {vdd} 405.1n 0)
xsdi sdi sdisource vbench 0 sg13g2_inv_2

* device under test
xdut clk rst_n test_en sdi sen samp_en selp seln buf_en hold_o vdd 0 cabhold_ctrl

* outputs loaded by the gates that they drive
xloadsample samp_en_b clk samp_en vdd 0 sg13g2_nand2_1
xloadselp selp_b selp vdd 0 sg13g2_inv_1
xloadseln seln_b seln vdd 0 sg13g2_inv_1
xloadbuffer buf_en_b buf_en vdd 0 sg13g2_inv_1
xloadhold hold_o_b hold_o vdd 0 sg13g2_inv_1

.option method=gear reltol=1e-4 noopiter rshunt=1e11 klu
.tran 100p 600n
