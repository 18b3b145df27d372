cabhold_testmux load, leakage and settling

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include sg13g2_stdcell.spice
.include ../../build/xschem/cabhold_testmux.spice
.include ../../build/xschem/cabhold_testbuf.spice

.param vdd=1.2
.option method=gear reltol=1e-4 vntol=1e-7

VDD vdd 0 {vdd}
VDDL vddl 0 {vdd}

* select levels through kit inverters (drive high selects low)
VHIGH drive_high 0 {vdd}
VLOW drive_low 0 0
XINVOFF select_off drive_high vddl 0 sg13g2_inv_2
XINVON select_on drive_low vddl 0 sg13g2_inv_2

* leakage, held nodes low and tin high
VLEAKHP1 leak_hp1 0 0.2
VLEAKHN1 leak_hn1 0 0.2
VLEAKT1 leak_t1 0 1.0
XLEAK1 leak_hp1 leak_hn1 select_off select_off leak_t1 vdd 0 cabhold_testmux

* leakage, held nodes high and tin low
VLEAKHP2 leak_hp2 0 1.0
VLEAKHN2 leak_hn2 0 1.0
VLEAKT2 leak_t2 0 0.2
XLEAK2 leak_hp2 leak_hn2 select_off select_off leak_t2 vdd 0 cabhold_testmux

* Load copies: the AC source sits on the held node under test. The mux's own
* load is taken with tin left to the mux, the read load with the buffer enabled.

* holdp at 0.2 V, both gates off, buffer powered down
VHPOFFP02 hp_offp02 0 0.2 ac 1
VHNOFFP02 hn_offp02 0 0.6
XMUXOFFP02 hp_offp02 hn_offp02 select_off select_off tin_offp02 vdd 0 cabhold_testmux
XBUFOFFP02 tin_offp02 vtest_offp02 vtest_offp02 select_off vdd 0 cabhold_testbuf
CPINOFFP02 vtest_offp02 0 20p

* holdp at 0.6 V, both gates off, buffer powered down
VHPOFFP06 hp_offp06 0 0.6 ac 1
VHNOFFP06 hn_offp06 0 0.6
XMUXOFFP06 hp_offp06 hn_offp06 select_off select_off tin_offp06 vdd 0 cabhold_testmux
XBUFOFFP06 tin_offp06 vtest_offp06 vtest_offp06 select_off vdd 0 cabhold_testbuf
CPINOFFP06 vtest_offp06 0 20p

* holdp at 1.0 V, both gates off, buffer powered down
VHPOFFP10 hp_offp10 0 1.0 ac 1
VHNOFFP10 hn_offp10 0 0.6
XMUXOFFP10 hp_offp10 hn_offp10 select_off select_off tin_offp10 vdd 0 cabhold_testmux
XBUFOFFP10 tin_offp10 vtest_offp10 vtest_offp10 select_off vdd 0 cabhold_testbuf
CPINOFFP10 vtest_offp10 0 20p

* holdn at 0.6 V, both gates off, buffer powered down
VHPOFFN06 hp_offn06 0 0.6
VHNOFFN06 hn_offn06 0 0.6 ac 1
XMUXOFFN06 hp_offn06 hn_offn06 select_off select_off tin_offn06 vdd 0 cabhold_testmux
XBUFOFFN06 tin_offn06 vtest_offn06 vtest_offn06 select_off vdd 0 cabhold_testbuf
CPINOFFN06 vtest_offn06 0 20p

* holdp at 0.2 V, P selected, mux alone
VHPONP02 hp_onp02 0 0.2 ac 1
VHNONP02 hn_onp02 0 0.6
XMUXONP02 hp_onp02 hn_onp02 select_on select_off tin_onp02 vdd 0 cabhold_testmux

* holdp at 0.6 V, P selected, mux alone
VHPONP06 hp_onp06 0 0.6 ac 1
VHNONP06 hn_onp06 0 0.6
XMUXONP06 hp_onp06 hn_onp06 select_on select_off tin_onp06 vdd 0 cabhold_testmux

* holdp at 1.0 V, P selected, mux alone
VHPONP10 hp_onp10 0 1.0 ac 1
VHNONP10 hn_onp10 0 0.6
XMUXONP10 hp_onp10 hn_onp10 select_on select_off tin_onp10 vdd 0 cabhold_testmux

* holdn at 0.6 V, N selected, mux alone
VHPONN06 hp_onn06 0 0.6
VHNONN06 hn_onn06 0 0.6 ac 1
XMUXONN06 hp_onn06 hn_onn06 select_off select_on tin_onn06 vdd 0 cabhold_testmux

* holdp at 0.6 V, P selected, buffer enabled
VHPREADP hp_readp 0 0.6 ac 1
VHNREADP hn_readp 0 0.6
XMUXREADP hp_readp hn_readp select_on select_off tin_readp vdd 0 cabhold_testmux
XBUFREADP tin_readp vtest_readp vtest_readp select_on vdd 0 cabhold_testbuf
CPINREADP vtest_readp 0 20p

* holdn at 0.6 V, N selected, buffer enabled
VHPREADN hp_readn 0 0.6
VHNREADN hn_readn 0 0.6 ac 1
XMUXREADN hp_readn hn_readn select_off select_on tin_readn vdd 0 cabhold_testmux
XBUFREADN tin_readn vtest_readn vtest_readn select_on vdd 0 cabhold_testbuf
CPINREADN vtest_readn 0 20p

* tin settling: a held node of 1 pF stepped 0.1 V from a 200 ohm track path
VSTEP step_source 0 pwl(0 0.55 100n 0.55 101n 0.65)
RSTEP step_source step_hp 200
CHOLD step_hp 0 1p
VSTEPN step_hn 0 0.6
XSTEP step_hp step_hn select_on select_off step_t vdd 0 cabhold_testmux
XBUF4 step_t step_v step_v select_on vdd 0 cabhold_testbuf
CPIN4 step_v 0 20p

.control
set num_threads=1

echo "cabhold_testmux_tb: leakage at the two extremes"
op
let leak_hp1 = 1e9 * abs(i(vleakhp1))
let leak_hn1 = 1e9 * abs(i(vleakhn1))
let leak_hp2 = 1e9 * abs(i(vleakhp2))
let leak_hn2 = 1e9 * abs(i(vleakhn2))
compose leak_cases values $&leak_hp1 $&leak_hn1 $&leak_hp2 $&leak_hn2
print leak_cases
let leak_na = vecmax(leak_cases)
set leak_text = "$&leak_na"

echo "cabhold_testmux_tb: small-signal load at 100 kHz"
ac lin 1 100k 100k
let scale = 1e15 / (2 * pi * 100e3)
let off_p02 = scale * imag(-i(vhpoffp02))
let off_p06 = scale * imag(-i(vhpoffp06))
let off_p10 = scale * imag(-i(vhpoffp10))
let off_n06 = scale * imag(-i(vhnoffn06))
let on_p02 = scale * imag(-i(vhponp02))
let on_p06 = scale * imag(-i(vhponp06))
let on_p10 = scale * imag(-i(vhponp10))
let on_n06 = scale * imag(-i(vhnonn06))
let read_p = scale * imag(-i(vhpreadp))
let read_n = scale * imag(-i(vhnreadn))
compose cload_off values $&off_p02 $&off_p06 $&off_p10 $&off_n06
compose cload_on values $&on_p02 $&on_p06 $&on_p10 $&on_n06
print cload_off
print cload_on
compose cload_read values $&read_p $&read_n
print cload_read
let cread_ff = vecmax(cload_read)
set read_text = "$&cread_ff"
let cload_off_ff = vecmax(cload_off)
let cload_on_ff = vecmax(cload_on)
let cload_ff = cload_off_ff
if cload_on_ff > cload_ff
  let cload_ff = cload_on_ff
end
set off_text = "$&cload_off_ff"
set on_text = "$&cload_on_ff"
set load_text = "$&cload_ff"

echo "cabhold_testmux_tb: tin settling after a 0.1 V held-node step"
save v(step_t)
tran 0.1n 400n
meas tran tin_final find v(step_t) at=400n
let tin_error = abs(v(step_t) - tin_final)
meas tran tin_last when tin_error=50u cross=last from=100n to=400n
let tin_settle_ns = (tin_last - 101n) * 1e9

echo "cabhold_testmux_tb: results"
echo "cload_off_ff = $off_text"
echo "cload_on_ff = $on_text"
echo "cload_ff = $load_text"
echo "cread_ff = $read_text"
echo "leak_na = $leak_text"
print tin_settle_ns
.endc

.end
