cabhold_testbuf loop stability

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include sg13g2_stdcell.spice
.include ../../build/xschem/cabhold_testbuf.spice

.param vdd=1.2 vin=0.6

VDD vdd 0 {vdd}
VDDL vddl 0 {vdd}

* enable through a kit inverter
VEN en_drive 0 0
XINV buf_en en_drive vddl 0 sg13g2_inv_2

VIN source 0 {vin}
RSRC source tin 1k

* The loop is broken by a series voltage probe between the output and the
* inverting input. The input is a gate, so the voltage ratio is the loop gain.
XAMP tin feedback vtest buf_en vdd 0 cabhold_testbuf
VPROBE feedback vtest dc 0 ac 1
CPIN vtest 0 20p

.control
set num_threads=1

echo "cabhold_testbuf_stb: operating point"
op
let vtest_v = v(vtest)
print vtest_v

echo "cabhold_testbuf_stb: loop gain, 1 kHz to 1 GHz"
ac dec 100 1k 1g
let loop_gain = -v(vtest) / v(feedback)
let gain_db = db(loop_gain)
let phase_deg = 180 / pi * cph(loop_gain)
meas ac unity_gain when gain_db=0 fall=1
meas ac phase_unity find phase_deg at=unity_gain
meas ac dc_gain find gain_db at=1k

let phase_margin_deg = 180 + phase_unity
let unity_gain_mhz = unity_gain / 1e6
let dc_gain_db = dc_gain

echo "cabhold_testbuf_stb: results"
print phase_margin_deg
print unity_gain_mhz
print dc_gain_db
.endc

.end
