cabhold_testbuf settling, offset and supply current

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include sg13g2_stdcell.spice
.include ../../build/xschem/cabhold_testbuf.spice

.param vdd=1.2 vlow=0.55 vhigh=0.95
.option method=gear reltol=1e-4 vntol=1e-7

* supplies, logic on its own rail so VDD carries the buffer alone
VDD vdd 0 {vdd}
VDDL vddl 0 {vdd}

* enable at 0.5 us through a kit inverter
VEN en_drive 0 pwl(0 {vdd} 0.5u {vdd} 0.5001u 0)
XINV buf_en en_drive vddl 0 sg13g2_inv_2

* input: 0.6 V, then 0.4 V steps up at 3 us and down at 4 us
VIN source 0 pwl(0 0.6 2u 0.6 2.001u {vlow} 3u {vlow} 3.001u {vhigh} 4u {vhigh} 4.001u {vlow} 5u {vlow})
RSRC source tin 1k

XDUT tin vtest vtest buf_en vdd 0 cabhold_testbuf
CPIN vtest 0 20p

.control
set num_threads=1
save v(vtest) v(tin) i(vdd)

echo "cabhold_testbuf_tb: transient, 5 us"
tran 0.2n 5u

* currents off and on
meas tran ioff avg i(vdd) from=0.3u to=0.5u
meas tran ion avg i(vdd) from=1.8u to=2u
meas tran vtest_off find v(vtest) at=0.5u

* offset at 0.6 V
meas tran vout_mid find v(vtest) at=2u
meas tran vin_mid find v(tin) at=2u

* settling after enable and after each step
meas tran vfinal_enable find v(vtest) at=2u
meas tran vfinal_up find v(vtest) at=4u
meas tran vfinal_down find v(vtest) at=5u
let error_enable = abs(v(vtest) - vfinal_enable)
let error_up = abs(v(vtest) - vfinal_up)
let error_down = abs(v(vtest) - vfinal_down)
meas tran tlast_enable when error_enable=50u cross=last from=0.5u to=2u
meas tran tlast_up when error_up=50u cross=last from=3u to=4u
meas tran tlast_down when error_down=50u cross=last from=4u to=5u

let enable_ns = (tlast_enable - 0.5u) * 1e9
let settle_up_ns = (tlast_up - 3.001u) * 1e9
let settle_down_ns = (tlast_down - 4.001u) * 1e9
let settle_ns = settle_up_ns
if settle_down_ns > settle_ns
  let settle_ns = settle_down_ns
end
let offset_mv = (vout_mid - vin_mid) * 1e3
let ion_ua = -ion * 1e6
let ioff_na = -ioff * 1e9
let vtest_off_mv = vtest_off * 1e3

echo "cabhold_testbuf_tb: results"
print enable_ns
print settle_up_ns
print settle_down_ns
print settle_ns
print offset_mv
print ion_ua
print ioff_na
print vtest_off_mv
.endc

.end
