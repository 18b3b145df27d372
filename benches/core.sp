cabhold core: tracking after a full-scale step, core alone
.include ../spice/cabhold.spice
.include sg13g2_stdcell.spice

* supplies
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vtrim vtrim 0 {vtrim}

* inputs from 50 ohm, -0.8 V, then +0.8 V from the middle of the third hold
* The first two holds charge the doubler and boost caps from the operating point, so
* the switch gates are fully boosted only from the third track phase on.
vinp sourcep 0 pwl(0 0.2 137.5n 0.2 137.7n 1.0)
vinn sourcen 0 pwl(0 1.0 137.5n 1.0 137.7n 0.2)
rsourcep sourcep inp 50
rsourcen sourcen inn 50

* phase edges after the hold and track references, tt, from the clock generator's block bench on its extracted layout
.param hold_trkb=0.25n hold_trk=0.32n hold_dis=0.57n hold_gndp=1.18n
+ hold_dbl=2.46n hold_dblb=2.53n hold_stp=3.92n
.param track_stp=0.36n track_dbl=0.56n track_dblb=0.62n track_gndp=0.82n
+ track_dis=1.10n track_trkb=1.40n track_trk=1.47n

* phases through kit inverters, holds from 25 ns + k * 50 ns
* Each source is its pin's complement and crosses half supply 50 ps after it starts, so
* its delay is the reference plus the gap less 50 ps.
vtrk trksource 0 pulse(0 {vdd} {25n+hold_trk-50p} 100p 100p {25n+track_trk-hold_trk-100p} 50n)
vtrkb trkbsource 0 pulse({vdd} 0 {25n+hold_trkb-50p} 100p 100p {25n+track_trkb-hold_trkb-100p} 50n)
vdis dissource 0 pulse({vdd} 0 {25n+hold_dis-50p} 100p 100p {25n+track_dis-hold_dis-100p} 50n)
vgndp gndpsource 0 pulse({vdd} 0 {25n+hold_gndp-50p} 100p 100p {25n+track_gndp-hold_gndp-100p} 50n)
vdbl dblsource 0 pulse({vdd} 0 {25n+hold_dbl-50p} 100p 100p {25n+track_dbl-hold_dbl-100p} 50n)
vdblb dblbsource 0 pulse(0 {vdd} {25n+hold_dblb-50p} 100p 100p {25n+track_dblb-hold_dblb-100p} 50n)
vstp stpsource 0 pulse({vdd} 0 {25n+hold_stp-50p} 100p 100p {25n+track_stp-hold_stp-100p} 50n)
xtrk trk trksource vbench 0 sg13g2_inv_2
xtrkb trkb trkbsource vbench 0 sg13g2_inv_2
xdis dis dissource vbench 0 sg13g2_inv_2
xgndp gndp gndpsource vbench 0 sg13g2_inv_2
xdbl dbl dblsource vbench 0 sg13g2_inv_2
xdblb dblb dblbsource vbench 0 sg13g2_inv_2
xstp stp stpsource vbench 0 sg13g2_inv_2

* trim code 0
xtrim0 trim0 vbench 0 sg13g2_tielo
xtrim1 trim1 vbench 0 sg13g2_tielo
xtrim2 trim2 vbench 0 sg13g2_tielo
xtrim3 trim3 vbench 0 sg13g2_tielo
xtrim4 trim4 vbench 0 sg13g2_tielo

* device under test
xdut vdd 0 vtrim inp inn holdp holdn trk trkb dis gndp dbl dblb stp
+ trim0 trim1 trim2 trim3 trim4 cabhold_core

* estimated wire loads as between the blocks of the top level, and comparator inputs
xwires holdp holdn tin trk trkb dis gndp dbl dblb stp samp_en selp seln buf_en 0 cabhold_wires
xcomparatorp 0 holdp 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
xcomparatorn 0 holdn 0 0 sg13_lv_nmos w=4u l=0.13u ng=1

.option method=gear reltol=1e-4 noopiter rshunt=1e11 klu
.save v(holdp) v(holdn)
.tran 100p 199n

.control
set num_threads=1
run
let held_diff = v(holdp) - v(holdn)

* end of the track phase after the step, at the hold reference
meas tran track_end find held_diff at=175n
let track_error_lsb = abs(track_end - 0.8) / 1.5625m

* the same sample 23 ns into its hold
meas tran held find held_diff at=198n
let hold_error_lsb = abs(held - 0.8) / 1.5625m

echo "track_error_lsb = $&track_error_lsb"
echo "hold_error_lsb = $&hold_error_lsb"
* stop here: in batch mode ngspice would run the .tran line a second time
quit
.endc
.end
