cabhold stability: test buffer loop gain through the mux, 20 pF on vtest
.include ../spice/cabhold.spice
.include sg13g2_stdcell.spice

* supplies
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* held node at mid-scale behind the mux, side P selected, buffer on
vheld heldsource 0 0.6
rheld heldsource holdp 1k
cheld holdp 0 1p
vhigh high 0 {vdd}
xlow low high vbench 0 sg13g2_inv_2
xhigh one low vbench 0 sg13g2_inv_2
xmux holdp holdn one low tin vdd 0 cabhold_testmux
cheldn holdn 0 1p
rheldn holdn heldsource 1k

* loop opened between the output and the inverting input by a series probe
xamp tin feedback vtest one vdd 0 cabhold_testbuf
vprobe feedback vtest dc 0 ac 1
ctest vtest 0 20p

.control
set num_threads=1
op
ac dec 50 1k 1g
let loop_gain = -v(vtest) / v(feedback)
let gain_db = db(loop_gain)
let phase_deg = 180 / pi * cph(loop_gain)
meas ac unity_gain when gain_db=0 fall=1
meas ac phase_unity find phase_deg at=unity_gain
meas ac dc_gain find gain_db at=1k
let phase_margin_deg = 180 + phase_unity
let unity_gain_mhz = unity_gain / 1e6
echo "dc_gain_db = $&dc_gain"
echo "unity_gain_mhz = $&unity_gain_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
