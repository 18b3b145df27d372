* cabhold_clkgen smoke bench

.param vdd=1.2
.temp 27
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../../build/xschem/cabhold_clkgen.spice

.option method=gear reltol=1e-4

* Supplies
* The input drivers have their own supply so that VDD carries the clock generator alone.
Vdd VDD 0 {vdd}
Vio vio 0 {vdd}

* Drive clk and samp_en through kit inverters
* Each source is the complement of its pin. clk falls at 25 ns + k * 50 ns, and
* samp_en is low from just after the fall at 125 ns to just after the fall at
* 175 ns, so the track phase starting at 150 ns is skipped.
Vclk clk_n 0 pulse(0 {vdd} 25n 100p 100p 24.9n 50n)
Vsamp samp_src 0 pwl(0 0 126n 0 126.1n {vdd} 176n {vdd} 176.1n 0)
Xclk clk clk_n vio 0 sg13g2_inv_2
Xsamp samp_en samp_src vio 0 sg13g2_inv_2

Xdut clk samp_en trk trkb zdn dis disb gnd dbl dblb stp VDD 0 cabhold_clkgen

* Load every phase with 30 fF
* This is the two sides' gates and the wire to the core.
XCtrk trk 0 cap_cmim w=4.42u l=4.42u
XCtrkb trkb 0 cap_cmim w=4.42u l=4.42u
XCzdn zdn 0 cap_cmim w=4.42u l=4.42u
XCdis dis 0 cap_cmim w=4.42u l=4.42u
XCdisb disb 0 cap_cmim w=4.42u l=4.42u
XCgnd gnd 0 cap_cmim w=4.42u l=4.42u
XCdbl dbl 0 cap_cmim w=4.42u l=4.42u
XCdblb dblb 0 cap_cmim w=4.42u l=4.42u
XCstp stp 0 cap_cmim w=4.42u l=4.42u

.control
set num_threads=1
save v(clk) v(vio) v(trk) v(trkb) v(zdn) v(dis) v(disb) v(gnd) v(dbl) v(dblb) v(stp) i(Vdd)
echo "cabhold_clkgen_tb: transient, 4 periods"
tran 5p 230n
meas tran vdd find v(vio) at=10n
let half = 0.5 * vdd

* Hold edge at 75 ns
echo "cabhold_clkgen_tb: hold edge"
meas tran hold_trk trig v(clk) val=half td=70n fall=1 targ v(trk) val=half td=70n fall=1
meas tran hold_trkb trig v(clk) val=half td=70n fall=1 targ v(trkb) val=half td=70n rise=1
meas tran hold_zdn trig v(clk) val=half td=70n fall=1 targ v(zdn) val=half td=70n rise=1
meas tran hold_dis trig v(clk) val=half td=70n fall=1 targ v(dis) val=half td=70n rise=1
meas tran hold_disb trig v(clk) val=half td=70n fall=1 targ v(disb) val=half td=70n fall=1
meas tran hold_gnd trig v(clk) val=half td=70n fall=1 targ v(gnd) val=half td=70n rise=1
meas tran hold_dbl trig v(clk) val=half td=70n fall=1 targ v(dbl) val=half td=70n rise=1
meas tran hold_dblb trig v(clk) val=half td=70n fall=1 targ v(dblb) val=half td=70n fall=1
meas tran hold_stp trig v(clk) val=half td=70n fall=1 targ v(stp) val=half td=70n rise=1

* Track edge at 100 ns
echo "cabhold_clkgen_tb: track edge"
meas tran track_stp trig v(clk) val=half td=95n rise=1 targ v(stp) val=half td=95n fall=1
meas tran track_dbl trig v(clk) val=half td=95n rise=1 targ v(dbl) val=half td=95n fall=1
meas tran track_dblb trig v(clk) val=half td=95n rise=1 targ v(dblb) val=half td=95n rise=1
meas tran track_gnd trig v(clk) val=half td=95n rise=1 targ v(gnd) val=half td=95n fall=1
meas tran track_dis trig v(clk) val=half td=95n rise=1 targ v(dis) val=half td=95n fall=1
meas tran track_disb trig v(clk) val=half td=95n rise=1 targ v(disb) val=half td=95n rise=1
meas tran track_zdn trig v(clk) val=half td=95n rise=1 targ v(zdn) val=half td=95n fall=1
meas tran track_trk trig v(clk) val=half td=95n rise=1 targ v(trk) val=half td=95n rise=1
meas tran track_trkb trig v(clk) val=half td=95n rise=1 targ v(trkb) val=half td=95n fall=1

* Edges of the slowest driver
meas tran trk_rise trig v(trk) val=0.1*vdd td=95n rise=1 targ v(trk) val=0.9*vdd td=95n rise=1
meas tran trk_fall trig v(trk) val=0.9*vdd td=120n fall=1 targ v(trk) val=0.1*vdd td=120n fall=1

* Track phase and skipped period
meas tran track_start when v(trk)=half td=95n rise=1
meas tran track_end when v(trk)=half td=95n fall=1
let track_width = track_end - track_start
meas tran skip_trk max v(trk) from=135n to=175n
meas tran skip_stp min v(stp) from=135n to=175n
meas tran skip_gnd min v(gnd) from=135n to=175n
meas tran next_start when v(trk)=half td=195n rise=1
let skip_ok = (skip_trk < 0.1 * vdd) & (skip_stp > 0.9 * vdd) & (skip_gnd > 0.9 * vdd) & (next_start < 202n)

* Supply power over one normal period
meas tran supply_current avg i(Vdd) from=75n to=125n
let power_uw = -supply_current * vdd * 1e6

* Check the edge order
let hold_order = (hold_trkb < hold_zdn) & (hold_zdn < hold_dis) & (hold_dis < hold_gnd) & (hold_gnd < hold_dbl) & (hold_dbl < hold_stp)
let track_order = (track_stp < track_dbl) & (track_dbl < track_gnd) & (track_gnd < track_dis) & (track_gnd < track_zdn) & (track_dis < track_trk) & (track_zdn < track_trk)

echo "hold_trk_ns = $&(hold_trk * 1e9)"
echo "hold_trkb_ns = $&(hold_trkb * 1e9)"
echo "hold_zdn_ns = $&(hold_zdn * 1e9)"
echo "hold_dis_ns = $&(hold_dis * 1e9)"
echo "hold_disb_ns = $&(hold_disb * 1e9)"
echo "hold_gnd_ns = $&(hold_gnd * 1e9)"
echo "hold_dbl_ns = $&(hold_dbl * 1e9)"
echo "hold_dblb_ns = $&(hold_dblb * 1e9)"
echo "hold_stp_ns = $&(hold_stp * 1e9)"
echo "track_stp_ns = $&(track_stp * 1e9)"
echo "track_dbl_ns = $&(track_dbl * 1e9)"
echo "track_dblb_ns = $&(track_dblb * 1e9)"
echo "track_gnd_ns = $&(track_gnd * 1e9)"
echo "track_dis_ns = $&(track_dis * 1e9)"
echo "track_disb_ns = $&(track_disb * 1e9)"
echo "track_zdn_ns = $&(track_zdn * 1e9)"
echo "track_trk_ns = $&(track_trk * 1e9)"
echo "track_trkb_ns = $&(track_trkb * 1e9)"
echo "trk_rise_ps = $&(trk_rise * 1e12)"
echo "trk_fall_ps = $&(trk_fall * 1e12)"
echo "track_width_ns = $&(track_width * 1e9)"
echo "hold_order_ok = $&hold_order"
echo "track_order_ok = $&track_order"
echo "skip_ok = $&skip_ok"
echo "power_uw = $&power_uw"
.endc

.end
