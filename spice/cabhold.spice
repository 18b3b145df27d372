* cabhold top level

.subckt cabhold VDD VSS vtrim vinp vinn holdp holdn clk trim0 trim1 trim2 trim3 trim4
+ rst_n test_en sdi sen vtest hold_o
xclkgen clk samp_en trk trkb dis gndp dbl dblb stp VDD VSS cabhold_clkgen
xcore VDD VSS vtrim vinp vinn holdp holdn trk trkb dis gndp dbl dblb stp
+ trim0 trim1 trim2 trim3 trim4 cabhold_core
xtestmux holdp holdn selp seln tin VDD VSS cabhold_testmux
xtestbuf tin vtest vtest buf_en VDD VSS cabhold_testbuf
xctrl clk rst_n test_en sdi sen samp_en selp seln buf_en hold_o VDD VSS cabhold_ctrl

* estimated wire loads between blocks
xwireholdp holdp VSS cparasitic c=8f
xwireholdn holdn VSS cparasitic c=8f
xwiretin tin VSS cparasitic c=5f
xwiretrk trk VSS cparasitic c=6f
xwiretrkb trkb VSS cparasitic c=6f
xwiredis dis VSS cparasitic c=6f
xwiregnd gndp VSS cparasitic c=6f
xwiredbl dbl VSS cparasitic c=6f
xwiredblb dblb VSS cparasitic c=6f
xwirestp stp VSS cparasitic c=6f
.ends cabhold

* Normal mode only: the controller is replaced by tie cells holding its
* normal-mode outputs, for the long sfdr and trim runs.
.subckt cabhold_normal VDD VSS vtrim vinp vinn holdp holdn clk trim0 trim1 trim2 trim3 trim4
xclkgen clk samp_en trk trkb dis gndp dbl dblb stp VDD VSS cabhold_clkgen
xcore VDD VSS vtrim vinp vinn holdp holdn trk trkb dis gndp dbl dblb stp
+ trim0 trim1 trim2 trim3 trim4 cabhold_core
xtestmux holdp holdn selp seln tin VDD VSS cabhold_testmux
xtestbuf tin vtest vtest buf_en VDD VSS cabhold_testbuf
xtiesample samp_en VDD VSS sg13g2_tiehi
xtieselp selp VDD VSS sg13g2_tielo
xtieseln seln VDD VSS sg13g2_tielo
xtiebuffer buf_en VDD VSS sg13g2_tielo

* estimated wire loads between blocks
xwireholdp holdp VSS cparasitic c=8f
xwireholdn holdn VSS cparasitic c=8f
xwiretin tin VSS cparasitic c=5f
xwiretrk trk VSS cparasitic c=6f
xwiretrkb trkb VSS cparasitic c=6f
xwiredis dis VSS cparasitic c=6f
xwiregnd gndp VSS cparasitic c=6f
xwiredbl dbl VSS cparasitic c=6f
xwiredblb dblb VSS cparasitic c=6f
xwirestp stp VSS cparasitic c=6f
.ends cabhold_normal
