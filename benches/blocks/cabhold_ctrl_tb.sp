* cabhold_ctrl smoke bench on the synthesised netlist

.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../../build/ctrl/cabhold_ctrl.spice

.option method=gear reltol=1e-4

* Supplies
* The input drivers have their own supply so that VDD carries the controller alone.
Vdd VDD 0 {vdd}
Vio vio 0 {vdd}

* Drive the inputs through kit inverters
* Each source is the complement of the pin it drives. Falling clk edges are at
* 25 ns + k * 50 ns and the other inputs change 5 ns after a rising clk edge.
Vclk clk_n 0 pulse(0 {vdd} 25n 100p 100p 24.9n 50n)
Vrst rst_src 0 pwl(0 {vdd} 55n {vdd} 55.1n 0)
Vtest test_src 0 pwl(0 {vdd} 105n {vdd} 105.1n 0 2155n 0 2155.1n {vdd})
Vsen sen_src 0 pwl(0 {vdd} 155n {vdd} 155.1n 0 605n 0 605.1n {vdd}
+ 1255n {vdd} 1255.1n 0 1705n 0 1705.1n {vdd})
Vsdi sdi_src 0 pwl(0 {vdd} 505n {vdd} 505.1n 0 605n 0 605.1n {vdd}
+ 1455n {vdd} 1455.1n 0 1505n 0 1505.1n {vdd} 1555n {vdd} 1555.1n 0 1605n 0 1605.1n {vdd})

Xclk clk clk_n vio 0 sg13g2_inv_2
Xrst rst_n rst_src vio 0 sg13g2_inv_2
Xtest test_en test_src vio 0 sg13g2_inv_2
Xsen sen sen_src vio 0 sg13g2_inv_2
Xsdi sdi sdi_src vio 0 sg13g2_inv_2

Xdut clk rst_n test_en sdi sen samp_en selp seln buf_en hold_o VDD 0 cabhold_ctrl

* Load the outputs
* samp_en drives one clock-generator gate, selp and seln the mux inverters, buf_en
* the buffer switches and hold_o a pin driver. Each includes an estimated wire load.
XCsamp samp_en 0 cap_cmim w=2u l=2u
XCselp selp 0 cap_cmim w=2.5u l=2.5u
XCseln seln 0 cap_cmim w=2.5u l=2.5u
XCbuf buf_en 0 cap_cmim w=2.5u l=2.5u
XChold hold_o 0 cap_cmim w=3.5u l=3.5u

.control
set num_threads=1
save v(samp_en) v(hold_o) v(selp) v(seln) v(buf_en) v(vio) i(Vdd)
echo "cabhold_ctrl_tb: transient, 49 cycles"
tran 1n 2450n
meas tran vdd find v(vio) at=10n
let half = 0.5 * vdd

* First read, side P, N = 3
meas tran accept_at when v(selp)=half rise=1
meas tran hold_start when v(samp_en)=half fall=1
meas tran hold_end when v(samp_en)=half rise=1
meas tran hold_o_min min v(hold_o) from=hold_start+5n to=hold_end-5n
meas tran seln_max max v(seln) from=0 to=hold_end+50n
meas tran selp_min min v(selp) from=accept_at+5n to=hold_end+50n
let acquire_cycles = floor((hold_start - accept_at) / 50e-9 + 0.5)
let hold_cycles = floor((hold_end - hold_start) / 50e-9 + 0.5)
let hold_o_ok = hold_o_min gt 0.9 * vdd
let samp_fall_ns = (hold_start - 1025e-9) * 1e9
let samp_rise_ns = (hold_end - 1175e-9) * 1e9
let samp_timing_ok = (samp_fall_ns gt 0) and (samp_fall_ns lt 20) and (samp_rise_ns gt 0) and (samp_rise_ns lt 20)
let selp_ok = (selp_min gt 0.9 * vdd) and (seln_max lt 0.1 * vdd) and (hold_o_ok gt 0)

* Second read, test_en dropped before the falling edge at 2175 ns
meas tran hold2_start when v(samp_en)=half fall=2
meas tran exit_at when v(samp_en)=half rise=2
meas tran buf_off when v(buf_en)=half fall=1
meas tran after_min min v(samp_en) from=exit_at+1n to=2450n
meas tran selp_after max v(selp) from=exit_at+2n to=2450n
let exit_ok = (hold2_start lt 2155e-9) and (exit_at gt 2175e-9) and (exit_at lt 2177e-9) and (buf_off lt 2177e-9) and (after_min gt 0.9 * vdd) and (selp_after lt 0.1 * vdd)

* Normal mode with the clock gated
meas tran idle_current avg i(Vdd) from=2250n to=2450n
let idle_power_uw = -idle_current * vdd * 1e6

echo "acquire_cycles = $&acquire_cycles"
echo "hold_cycles = $&hold_cycles"
echo "selp_ok = $&selp_ok"
echo "samp_fall_ns = $&samp_fall_ns"
echo "samp_rise_ns = $&samp_rise_ns"
echo "samp_timing_ok = $&samp_timing_ok"
let exit_delay_ns = (exit_at - 2175e-9) * 1e9
echo "exit_delay_ns = $&exit_delay_ns"
echo "exit_ok = $&exit_ok"
echo "idle_power_uw = $&idle_power_uw"
.endc

.end
