cabhold startup: supply ramp with the clock running
.include ../spice/cabhold.spice
.include sg13g2_stdcell.spice

* supplies ramp over 1 us
vdd vdd 0 pwl(0 0 1u {vdd})
vbench vbench 0 pwl(0 0 1u {vdd})
vtrim vtrim 0 {vtrim}

* +0.7 V differential from 50 ohm
vinp sourcep 0 0.95
vinn sourcen 0 0.25
rsourcep sourcep inp 50
rsourcen sourcen inn 50

* clock running through the ramp, reset released at 1.0175 us (mid track)
vclock clocksource 0 pulse({vdd} 0 5n 100p 100p 24.9n 50n)
xclock clk clocksource vbench 0 sg13g2_inv_2
vreset resetsource 0 pwl(0 {vdd} 1017.5n {vdd} 1017.6n 0)
xreset rst_n resetsource vbench 0 sg13g2_inv_2
vhigh high 0 {vdd}
xlow low high vbench 0 sg13g2_inv_2

* device under test
xdut vdd 0 vtrim inp inn holdp holdn clk low low low low low rst_n low low low vtest hold_o cabhold_cosim

* loads
xcomparatorp 0 holdp 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
xcomparatorn 0 holdn 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
ctest vtest 0 20p

.option method=gear reltol=1e-4 noopiter rshunt=1e11 klu
.save v(holdp) v(holdn)
* steps of up to 1 ns through the flat phases, with every edge still resolved by the error control
.tran 100p 2005n 0 1n

.control
set num_threads=1
run
let held_diff = v(holdp) - v(holdn)

* held value 20 ns after each falling edge from the release on
let held = vector(20)
let index = 0
while index < 20
  let when = 1030n + 50n*index + 20n
  meas tran sample find held_diff at=$&when
  let held[index] = sample
  let index = index + 1
end

* write the samples from a plot of their own, since wrdata pads a short vector to the time scale with garbage
setplot new
let held = tran1.held
wrdata held.txt held
* stop here: in batch mode ngspice would run the .tran line a second time
quit
.endc
.end
