cabhold droop: one test-mode read held 1 us with the input moved to the other extreme
.include ../spice/cabhold.spice
.include sg13g2_stdcell.spice

* supplies
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vtrim vtrim 0 {vtrim}

* full scale from 50 ohm, moved to the other extreme 2 ns into the hold
vinp sourcep 0 pwl(0 1.0 982n 1.0 982.2n 0.2)
vinn sourcen 0 pwl(0 0.2 982n 0.2 982.2n 1.0)
rsourcep sourcep inp 50
rsourcen sourcen inn 50

* clock, falling edges at 30 ns + k x 50 ns
vclock clocksource 0 pulse({vdd} 0 5n 100p 100p 24.9n 50n)
xclock clk clocksource vbench 0 sg13g2_inv_2

* reset, test mode, and the command: side P, N = 20, on edges 2 to 10
vreset resetsource 0 pwl(0 {vdd} 17.5n {vdd} 17.6n 0)
xreset rst_n resetsource vbench 0 sg13g2_inv_2
vtestmode testsource 0 pwl(0 {vdd} 55n {vdd} 55.1n 0)
xtestmode test_en testsource vbench 0 sg13g2_inv_2
vsen sensource 0 pwl(0 {vdd} 105n {vdd} 105.1n 0 555n 0 555.1n {vdd})
xsen sen sensource vbench 0 sg13g2_inv_2
vsdi sdisource 0 pwl(0 {vdd} 305n {vdd} 305.1n 0 355n 0 355.1n {vdd} 405n {vdd} 405.1n 0 455n 0 455.1n {vdd})
xsdi sdi sdisource vbench 0 sg13g2_inv_2
vhigh high 0 {vdd}
xlow low high vbench 0 sg13g2_inv_2

* device under test
xdut vdd 0 vtrim inp inn holdp holdn clk low low low low low rst_n test_en sdi sen vtest hold_o cabhold_cosim

* loads
xcomparatorp 0 holdp 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
xcomparatorn 0 holdn 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
ctest vtest 0 20p

.option method=gear reltol=1e-4 noopiter rshunt=1e11 klu
.save v(holdp) v(holdn) v(hold_o)
* steps of up to 1 ns through the flat phases, with every edge still resolved by the error control
.tran 100p 2010n 0 1n

.csparam supply={vdd}

.control
set num_threads=1
run
* hold from the 19th edge (980 ns) to the next track (2005 ns)
let half_supply = supply / 2
meas tran hold_start when v(hold_o)=$&half_supply rise=1
meas tran hold_end when v(hold_o)=$&half_supply fall=1
meas tran p_start find v(holdp) at=990n
meas tran p_end find v(holdp) at=1990n
meas tran n_start find v(holdn) at=990n
meas tran n_end find v(holdn) at=1990n
let droop_p_mv = abs(p_end - p_start) * 1000
let droop_n_mv = abs(n_end - n_start) * 1000
let droop_mv = droop_n_mv
if droop_p_mv > droop_n_mv
  let droop_mv = droop_p_mv
end
let hold_start_ns = hold_start * 1e9
echo "droop_p_mv = $&droop_p_mv"
echo "droop_n_mv = $&droop_n_mv"
echo "hold_start_ns = $&hold_start_ns"
echo "droop_mv = $&droop_mv"
* stop here: in batch mode ngspice would run the .tran line a second time
quit
.endc
.end
