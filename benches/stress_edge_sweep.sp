* full-scale input steps from 50 ohm swept in fine start times across the hold edge, 1 ns edges
vdd vdd 0 pwl(0 0 100n {vdd})
vbench vbench 0 pwl(0 0 100n {vdd})
vtrim vtrim 0 pwl(0 0 100n {vtrim})

* inputs swapped on each of 48 clock falling edges from 230 ns, with a period 0.01 ns shorter than
* the clock's: the first swap starts 0.38 ns and the last 0.85 ns before the clock source's edge,
* so each side sees a falling input at start times 0.02 ns apart, interleaved with the other side's.
* clk's 50 % fall at the pin comes about 0.08 ns after the source's edge starts (slow, 85 C), so the
* leads on it run from about 0.46 to 0.93 ns, as the measures below print.
vinp sourcep 0 pulse(1.0 0.2 229.62n 1n 1n 48.99n 99.98n)
vinn sourcen 0 pulse(0.2 1.0 229.62n 1n 1n 48.99n 99.98n)
rsourcep sourcep inp 50
rsourcen sourcen inn 50

* clock running through the ramp, source edges at 30 ns + k * 50 ns
vclock clocksource 0 pulse({vdd} 0 5n 100p 100p 24.9n 50n)
xclock clk clocksource vbench 0 sg13g2_inv_2
vhigh high 0 {vdd}
xlow low high vbench 0 sg13g2_inv_2

* device under test, controller held by tie cells because it stays idle in normal mode
xdut vdd 0 vtrim inp inn holdp holdn clk low low low low low cabhold_normal

* loads
xcomparatorp 0 holdp 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
xcomparatorn 0 holdn 0 0 sg13_lv_nmos w=4u l=0.13u ng=1

* lead of the first and last swap's start on clk's 50 % fall at the pin
.meas tran clk_fall_first when v(clk)={vdd/2} fall=1 td=229n
.meas tran clk_fall_last when v(clk)={vdd/2} fall=1 td=2579n
.meas tran lead_first_ns param='(clk_fall_first - 229.62n) * 1e9'
.meas tran lead_last_ns param='(clk_fall_last - 2579.15n) * 1e9'

.option method=gear reltol=1e-4 noopiter rshunt=1e11 klu
.tran 100p 2650n
