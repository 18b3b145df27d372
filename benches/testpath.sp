cabhold testpath: pedestal read through vtest against the probed pedestal
.include ../spice/cabhold.spice
.include sg13g2_stdcell.spice

* supplies
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vtrim vtrim 0 {vtrim}

* zero differential input from 50 ohm
vinp sourcep 0 0.6
vinn sourcen 0 0.6
rsourcep sourcep inp 50
rsourcen sourcen inn 50

* clock, falling edges at 30 ns + k x 50 ns
vclock clocksource 0 pulse({vdd} 0 5n 100p 100p 24.9n 50n)
xclock clk clocksource vbench 0 sg13g2_inv_2

* reset and test mode from 255 ns
vreset resetsource 0 pwl(0 {vdd} 17.5n {vdd} 17.6n 0)
xreset rst_n resetsource vbench 0 sg13g2_inv_2
vtestmode testsource 0 pwl(0 {vdd} 255n {vdd} 255.1n 0)
xtestmode test_en testsource vbench 0 sg13g2_inv_2

* commands: side P, N = 8 on edges 6 to 14; side N, N = 8 on edges 33 to 41
vsen sensource 0 pwl(0 {vdd} 305n {vdd} 305.1n 0 755n 0 755.1n {vdd} 1655n {vdd} 1655.1n 0 2105n 0 2105.1n {vdd})
xsen sen sensource vbench 0 sg13g2_inv_2
vsdi sdisource 0 pwl(0 {vdd} 555n {vdd} 555.1n 0 605n 0 605.1n {vdd} 1655n {vdd} 1655.1n 0 1705n 0 1705.1n {vdd} 1905n {vdd} 1905.1n 0 1955n 0 1955.1n {vdd})
xsdi sdi sdisource vbench 0 sg13g2_inv_2

* code +15
vhigh high 0 {vdd}
xlow low high vbench 0 sg13g2_inv_2
xone one low vbench 0 sg13g2_inv_2

* device under test
xdut vdd 0 vtrim inp inn holdp holdn clk one one one one low rst_n test_en sdi sen vtest hold_o cabhold_cosim

* loads
xcomparatorp 0 holdp 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
xcomparatorn 0 holdn 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
ctest vtest 0 20p

.option method=gear reltol=1e-4 noopiter rshunt=1e11 klu
.save v(holdp) v(holdn) v(vtest) v(hold_o)
* steps of up to 1 ns through the flat phases, with every edge still resolved by the error control
.tran 100p 2940n 0 1n

.control
set num_threads=1
run
* reads at the end of each hold (edges 23 to 31 and 50 to 58)
meas tran read_p find v(vtest) at=1578n
meas tran read_n find v(vtest) at=2928n
meas tran held_p find v(holdp) at=1578n
meas tran held_n find v(holdn) at=2928n
let held_diff = v(holdp) - v(holdn)

* probed pedestal in normal mode, edges 1 to 4
let total = 0
let index = 0
while index < 4
  let when = 100n + 50n*index
  meas tran sample find held_diff at=$&when
  let total = total + sample
  let index = index + 1
end
let probed_mv = total / 4 * 1000
let read_mv = (read_p - read_n) * 1000
let agreement_mv = abs(read_mv - probed_mv)
let buffer_error_p_mv = (read_p - held_p) * 1000
echo "probed_mv = $&probed_mv"
echo "read_mv = $&read_mv"
echo "buffer_error_p_mv = $&buffer_error_p_mv"
echo "agreement_mv = $&agreement_mv"
* stop here: in batch mode ngspice would run the .tran line a second time
quit
.endc
.end
