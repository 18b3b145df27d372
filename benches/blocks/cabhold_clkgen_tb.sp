* cabhold_clkgen smoke bench

.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../../build/xschem/cabhold_clkgen.spice

* Go straight to gmin stepping for the operating point
* At ss_cold the plain Newton start of the operating point ends in NaN on clk and
* every later homotopy fails, whereas gmin stepping from the start converges.
.option method=gear reltol=1e-4 noopiter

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

Xdut clk samp_en trk trkb dis gndp dbl dblb stp VDD 0 cabhold_clkgen

* Load every phase with 30 fF
* This is the two sides' gates and the wire to the core.
XCtrk trk 0 cap_cmim w=4.42u l=4.42u
XCtrkb trkb 0 cap_cmim w=4.42u l=4.42u
XCdis dis 0 cap_cmim w=4.42u l=4.42u
XCgndp gndp 0 cap_cmim w=4.42u l=4.42u
XCdbl dbl 0 cap_cmim w=4.42u l=4.42u
XCdblb dblb 0 cap_cmim w=4.42u l=4.42u
XCstp stp 0 cap_cmim w=4.42u l=4.42u

.control
set num_threads=1
save v(clk) v(vio) v(trk) v(trkb) v(dis) v(gndp) v(dbl) v(dblb) v(stp) i(Vdd)
save v(xdut.h) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.t6) v(xdut.t7) v(xdut.t1_s) v(xdut.t1_m) v(xdut.t1_u) v(xdut.t2_s) v(xdut.t2_m) v(xdut.t2_u) v(xdut.t3_s) v(xdut.t3_m) v(xdut.t3_u) v(xdut.t4_s) v(xdut.t4_m) v(xdut.t4_u) v(xdut.t5_s) v(xdut.t5_m) v(xdut.t5_u) v(xdut.t6_s) v(xdut.t6_m) v(xdut.t6_u) v(xdut.t7_s) v(xdut.t7_m) v(xdut.t7_u) v(xdut.dbl_x) v(xdut.stp_x) v(xdut.dis_x) v(xdut.trkb_x)
echo "cabhold_clkgen_tb: transient, 4 periods"
tran 5p 230n
meas tran vdd find v(vio) at=10n
let half = 0.5 * vdd

* Hold edge at 75 ns
echo "cabhold_clkgen_tb: hold edge"
meas tran hold_trk trig v(clk) val=half td=70n fall=1 targ v(trk) val=half td=70n fall=1
meas tran hold_trkb trig v(clk) val=half td=70n fall=1 targ v(trkb) val=half td=70n rise=1
meas tran hold_dis trig v(clk) val=half td=70n fall=1 targ v(dis) val=half td=70n rise=1
meas tran hold_gndp trig v(clk) val=half td=70n fall=1 targ v(gndp) val=half td=70n rise=1
meas tran hold_dbl trig v(clk) val=half td=70n fall=1 targ v(dbl) val=half td=70n rise=1
meas tran hold_dblb trig v(clk) val=half td=70n fall=1 targ v(dblb) val=half td=70n fall=1
meas tran hold_stp trig v(clk) val=half td=70n fall=1 targ v(stp) val=half td=70n rise=1

* Track edge at 100 ns
echo "cabhold_clkgen_tb: track edge"
meas tran track_stp trig v(clk) val=half td=95n rise=1 targ v(stp) val=half td=95n fall=1
meas tran track_dbl trig v(clk) val=half td=95n rise=1 targ v(dbl) val=half td=95n fall=1
meas tran track_dblb trig v(clk) val=half td=95n rise=1 targ v(dblb) val=half td=95n rise=1
meas tran track_gndp trig v(clk) val=half td=95n rise=1 targ v(gndp) val=half td=95n fall=1
meas tran track_dis trig v(clk) val=half td=95n rise=1 targ v(dis) val=half td=95n fall=1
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
meas tran skip_gndp min v(gndp) from=135n to=175n
meas tran next_start when v(trk)=half td=195n rise=1
let skip_ok = (skip_trk lt 0.1 * vdd) and (skip_stp gt 0.9 * vdd) and (skip_gndp gt 0.9 * vdd) and (next_start lt 202n)

* Supply power over one normal period
meas tran supply_current avg i(Vdd) from=75n to=125n
let power_uw = -supply_current * vdd * 1e6

* Check the edge order
* trkb and dis rise together. MP opens first because the core's discharge cascode conducts only
* once MD has pulled its lower node a threshold below VDD.
let hold_order = (hold_trkb lt hold_gndp) * (hold_dis lt hold_gndp) * (hold_gndp lt hold_dbl) * (hold_dbl lt hold_stp)
let track_order = (track_stp lt track_dbl) * (track_dbl lt track_gndp) * (track_gndp lt track_dis) * (track_dis lt track_trk)

* Excursion of the internal nodes beyond the rails
let excursion = 0
foreach node h t1 t2 t3 t4 t5 t6 t7 t1_s t1_m t1_u t2_s t2_m t2_u t3_s t3_m t3_u t4_s t4_m t4_u t5_s t5_m t5_u t6_s t6_m t6_u t7_s t7_m t7_u dbl_x stp_x dis_x trkb_x
  meas tran node_high max v(xdut.$node) from=20n
  meas tran node_low min v(xdut.$node) from=20n
  if node_high - vdd > excursion
    let excursion = node_high - vdd
  end
  if -node_low > excursion
    let excursion = -node_low
  end
end
let excursion_mv = excursion * 1000

* Print the figures
foreach name hold_trk hold_trkb hold_dis hold_gndp hold_dbl hold_dblb hold_stp track_stp track_dbl track_dblb track_gndp track_dis track_trk track_trkb
  let value = $name * 1e9
  echo "$name = $&value"
end
let trk_rise_ps = trk_rise * 1e12
let trk_fall_ps = trk_fall * 1e12
let track_width_ns = track_width * 1e9
echo "trk_rise_ps = $&trk_rise_ps"
echo "trk_fall_ps = $&trk_fall_ps"
echo "track_width_ns = $&track_width_ns"
echo "hold_order_ok = $&hold_order"
echo "track_order_ok = $&track_order"
echo "skip_ok = $&skip_ok"
echo "power_uw = $&power_uw"
echo "excursion_mv = $&excursion_mv"
.endc

.end
