cabhold sfdr: 128-sample coherent record at 4.84375 MHz
.include ../spice/cabhold.spice
.include sg13g2_stdcell.spice

* supplies
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vtrim vtrim 0 {vtrim}

* full-scale tone, bin 31 of 128, vinp at its peak at the 69th falling edge
vinp sourcep 0 sin(0.6 0.4 4.84375meg 0 0 228.9375)
vinn sourcen 0 sin(0.6 -0.4 4.84375meg 0 0 228.9375)
rsourcep sourcep inp 50
rsourcen sourcen inn 50

* clock and pins through kit inverters
vclock clocksource 0 pulse({vdd} 0 5n 100p 100p 24.9n 50n)
xclock clk clocksource vbench 0 sg13g2_inv_2
vhigh high 0 {vdd}
xlow low high vbench 0 sg13g2_inv_2

* controller held by tie cells
xdut vdd 0 vtrim inp inn holdp holdn clk low low low low low cabhold_normal

* loads
xcomparatorp 0 holdp 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
xcomparatorn 0 holdn 0 0 sg13_lv_nmos w=4u l=0.13u ng=1

.option method=gear reltol=1e-4 noopiter rshunt=1e11 klu
.save v(vdd) v(holdp) v(holdn) v(inp) v(inn) v(xdut.trk) v(xdut.xcore.gp)
* steps of up to 1 ns through the flat phases, with every edge still resolved by the error control
.tran 100p 6630n 0 1n

.control
set num_threads=1
run
let held_diff = v(holdp) - v(holdn)
let gate_over = v(xdut.xcore.gp) - v(inp)
let lag = v(holdp) - v(holdn) - v(inp) + v(inn)

* hold-edge disturbance at the input peak (R2)
meas tran supply find v(vdd) at=100n
let half = supply / 2
meas tran edge_trk when v(xdut.trk)=$&half fall=69
meas tran edge_cut when gate_over=0.3 fall=69
meas tran lag_trk find lag at=$&edge_trk
meas tran lag_cut find lag at=$&edge_cut

let held = vector(132)
let index = 0
while index < 132
  let when = 50n + 50n*index
  meas tran sample find held_diff at=$&when
  let held[index] = sample
  let index = index + 1
end
let edge_disturbance_mv = abs(lag_cut - lag_trk) * 1000
let cut_delay_ns = (edge_cut - edge_trk) * 1e9
echo "edge_disturbance_mv = $&edge_disturbance_mv"
echo "cut_delay_ns = $&cut_delay_ns"

* write the samples from a plot of their own, since wrdata pads a short vector to the time scale with garbage
setplot new
let held = tran1.held
wrdata samples.txt held
* stop here: in batch mode ngspice would run the .tran line a second time
quit
.endc
.end
