* supplies
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vtrim vtrim 0 {vtrim}

* zero differential input from 50 ohm
vinp sourcep 0 0.6
vinn sourcen 0 0.6
rsourcep sourcep inp 50
rsourcen sourcen inn 50

* clock and trim pins through kit inverters
.param bit0=0 bit1=0 bit2=0 bit3=0 bit4=0
vclock clocksource 0 pulse({vdd} 0 5n 100p 100p 24.9n 50n)
xclock clk clocksource vbench 0 sg13g2_inv_2
vbit0 bit0source 0 {vdd*(1-bit0)}
vbit1 bit1source 0 {vdd*(1-bit1)}
vbit2 bit2source 0 {vdd*(1-bit2)}
vbit3 bit3source 0 {vdd*(1-bit3)}
vbit4 bit4source 0 {vdd*(1-bit4)}
xbit0 trim0 bit0source vbench 0 sg13g2_inv_2
xbit1 trim1 bit1source vbench 0 sg13g2_inv_2
xbit2 trim2 bit2source vbench 0 sg13g2_inv_2
xbit3 trim3 bit3source vbench 0 sg13g2_inv_2
xbit4 trim4 bit4source vbench 0 sg13g2_inv_2

* controller held by tie cells
xdut vdd 0 vtrim inp inn holdp holdn clk trim0 trim1 trim2 trim3 trim4 cabhold_normal

* loads
xcomparatorp 0 holdp 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
xcomparatorn 0 holdn 0 0 sg13_lv_nmos w=4u l=0.13u ng=1

.option method=gear reltol=1e-4 noopiter rshunt=1e11 klu
.save v(holdp) v(holdn)
