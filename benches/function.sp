cabhold function: held differential error at DC levels
.include ../spice/cabhold.spice
.include sg13g2_stdcell.spice

* supplies
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vtrim vtrim 0 {vtrim}

* inputs from 50 ohm, levels change 2 ns into holds 2, 5, 8, 11, 14
vinp sourcep 0 pwl(0 0.2 132n 0.2 132.2n 0.4 282n 0.4 282.2n 0.6 432n 0.6 432.2n 0.8 582n 0.8 582.2n 1.0 732n 1.0 732.2n 0.2)
vinn sourcen 0 pwl(0 1.0 132n 1.0 132.2n 0.8 282n 0.8 282.2n 0.6 432n 0.6 432.2n 0.4 582n 0.4 582.2n 0.2 732n 0.2 732.2n 1.0)
rsourcep sourcep inp 50
rsourcen sourcen inn 50

* clock and pins through kit inverters
vclock clocksource 0 pulse({vdd} 0 5n 100p 100p 24.9n 50n)
xclock clk clocksource vbench 0 sg13g2_inv_2
vreset resetsource 0 pwl(0 {vdd} 3n {vdd} 3.1n 0)
xreset rst_n resetsource vbench 0 sg13g2_inv_2
vhigh high 0 {vdd}
xlow low high vbench 0 sg13g2_inv_2
xlow2 low2 high vbench 0 sg13g2_inv_2

* device under test
xdut vdd 0 vtrim inp inn holdp holdn clk low low low low low rst_n low low low2 vtest hold_o cabhold_cosim

* loads
xcomparatorp 0 holdp 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
xcomparatorn 0 holdn 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
ctest vtest 0 20p

.option method=gear reltol=1e-4 noopiter rshunt=1e11 klu
.save v(holdp) v(holdn) v(inp) v(inn) v(xdut.trk) v(xdut.xcore.gp)
* steps of up to 1 ns through the flat phases, with every edge still resolved by the error control
.tran 100p 905n 0 1n

.csparam supply={vdd}

.control
set num_threads=1
run
* gate rise at vin = 1.0 V (R1), last track of that level: trk at half supply to G at vin + 0.8 VDD
let half_supply = supply / 2
let gate_target = 1.0 + 0.8 * supply
meas tran gate_rise_s trig v(xdut.trk) val=$&half_supply rise=1 td=700n targ v(xdut.xcore.gp) val=$&gate_target rise=1 td=700n
let held_diff = v(holdp) - v(holdn)
* compose would read "-0.8 -0.4" as one difference, so set each level
let levels = vector(6)
let levels[0] = -0.8
let levels[1] = -0.4
let levels[2] = 0
let levels[3] = 0.4
let levels[4] = 0.8
let levels[5] = -0.8
let held = vector(6)
let index = 0
while index < 6
  let when = 30n + 50n*(3*index + 2) + 23n
  meas tran sample find held_diff at=$&when
  let held[index] = sample
  let index = index + 1
end
let errors = abs(held - levels) / 1.5625m
let error_lsb = vecmax(errors)
let xmean = mean(levels)
let ymean = mean(held)
let gain = mean((levels - xmean) * (held - ymean)) / mean((levels - xmean) * (levels - xmean))
let offset_mv = (ymean - gain*xmean) * 1000
let gate_rise_ns = gate_rise_s * 1e9
echo "error_lsb = $&error_lsb"
echo "gain = $&gain"
echo "offset_mv = $&offset_mv"
echo "gate_rise_ns = $&gate_rise_ns"
let index = 0
while index < 6
  let level_error = (held[index] - levels[index]) / 1.5625m
  echo "error_level$&index = $&level_error"
  let index = index + 1
end
* stop here: in batch mode ngspice would run the .tran line a second time
quit
.endc
.end
