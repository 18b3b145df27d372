cabhold power: normal mode with a full-scale tone
.include ../spice/cabhold.spice
.include sg13g2_stdcell.spice

* supplies
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vtrim vtrim 0 {vtrim}

* full-scale tone from 50 ohm
vinp sourcep 0 sin(0.6 0.4 4.84375meg)
vinn sourcen 0 sin(0.6 -0.4 4.84375meg)
rsourcep sourcep inp 50
rsourcen sourcen inn 50

* clock and pins through kit inverters
vclock clocksource 0 pulse({vdd} 0 5n 100p 100p 24.9n 50n)
xclock clk clocksource vbench 0 sg13g2_inv_2
vreset resetsource 0 pwl(0 {vdd} 3n {vdd} 3.1n 0)
xreset rst_n resetsource vbench 0 sg13g2_inv_2
vhigh high 0 {vdd}
xlow low high vbench 0 sg13g2_inv_2

* device under test, code 0
xdut vdd 0 vtrim inp inn holdp holdn clk low low low low low rst_n low low low vtest hold_o cabhold

* loads
xcomparatorp 0 holdp 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
xcomparatorn 0 holdn 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
ctest vtest 0 20p

.option method=gear reltol=1e-4 noopiter rshunt=1e11 klu
.save i(vdd) i(vtrim) v(vdd) v(vtrim)
* steps of up to 1 ns through the flat phases, with every edge still resolved by the error control
.tran 100p 605n 0 1n

.control
set num_threads=1
run
* last 8 cycles
meas tran supply_current avg i(vdd) from=205n to=605n
meas tran trim_current avg i(vtrim) from=205n to=605n
meas tran supply_volts find v(vdd) at=600n
meas tran trim_volts find v(vtrim) at=600n
let supply_uw = -supply_current * supply_volts * 1e6
let trim_uw = -trim_current * trim_volts * 1e6
let power_uw = supply_uw + trim_uw
echo "supply_uw = $&supply_uw"
echo "trim_uw = $&trim_uw"
echo "power_uw = $&power_uw"

* supply power of each cycle, to show that the first four have settled
let index = 0
while index < 12
  let from = 5n + 50n*index
  let to = from + 50n
  meas tran cycle_current avg i(vdd) from=$&from to=$&to
  let cycle_uw = -cycle_current * supply_volts * 1e6
  echo "cycle$&index power $&cycle_uw uW"
  let index = index + 1
end
* stop here: in batch mode ngspice would run the .tran line a second time
quit
.endc
.end
