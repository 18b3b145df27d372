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
xwires holdp holdn tin trk trkb dis gndp dbl dblb stp samp_en selp seln buf_en VSS cabhold_wires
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
xwires holdp holdn tin trk trkb dis gndp dbl dblb stp samp_en selp seln buf_en VSS cabhold_wires
.ends cabhold_normal

* Controller co-simulated: its gate-level netlist runs in Icarus behind kit
* buffers, so the logic acts while every analog block stays transistors.
.subckt cabhold_cosim VDD VSS vtrim vinp vinn holdp holdn clk trim0 trim1 trim2 trim3 trim4
+ rst_n test_en sdi sen vtest hold_o
xclkgen clk samp_en trk trkb dis gndp dbl dblb stp VDD VSS cabhold_clkgen
xcore VDD VSS vtrim vinp vinn holdp holdn trk trkb dis gndp dbl dblb stp
+ trim0 trim1 trim2 trim3 trim4 cabhold_core
xtestmux holdp holdn selp seln tin VDD VSS cabhold_testmux
xtestbuf tin vtest vtest buf_en VDD VSS cabhold_testbuf

* load the pins with kit buffers and read them
xinclk clk_in clk VDD VSS sg13g2_buf_1
xinreset rst_n_in rst_n VDD VSS sg13g2_buf_1
xintest test_en_in test_en VDD VSS sg13g2_buf_1
xinsdi sdi_in sdi VDD VSS sg13g2_buf_1
xinsen sen_in sen VDD VSS sg13g2_buf_1
apins [clk_in rst_n_in test_en_in sdi_in sen_in] [clk_d rst_n_d test_en_d sdi_d sen_d] cabhold_pins_in
.model cabhold_pins_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p

* run the logic
* XSPICE delays default to 1 ns, so every bridge and the model get their own.
actrl [clk_d rst_n_d test_en_d sdi_d sen_d] [samp_en_d selp_d seln_d buf_en_d hold_o_d] cabhold_ctrl_logic
.model cabhold_ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/cabhold_ctrl_cosim.vvp"] delay=50p

* drive the blocks and the pin through kit buffers
aouts [samp_en_d selp_d seln_d buf_en_d hold_o_d] [samp_en_out selp_out seln_out buf_en_out hold_o_out] cabhold_pins_out
.model cabhold_pins_out dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
xoutsample samp_en samp_en_out VDD VSS sg13g2_buf_1
xoutselp selp selp_out VDD VSS sg13g2_buf_1
xoutseln seln seln_out VDD VSS sg13g2_buf_1
xoutbuffer buf_en buf_en_out VDD VSS sg13g2_buf_1
xouthold hold_o hold_o_out VDD VSS sg13g2_buf_1

* estimated wire loads between blocks
xwires holdp holdn tin trk trkb dis gndp dbl dblb stp samp_en selp seln buf_en VSS cabhold_wires
.ends cabhold_cosim

* Estimated wire loads between blocks, shared by the three top levels
.subckt cabhold_wires holdp holdn tin trk trkb dis gndp dbl dblb stp samp_en selp seln buf_en VSS
xholdp holdp VSS cparasitic c=8f
xholdn holdn VSS cparasitic c=8f
xtin tin VSS cparasitic c=5f
xtrk trk VSS cparasitic c=6f
xtrkb trkb VSS cparasitic c=6f
xdis dis VSS cparasitic c=6f
xgndp gndp VSS cparasitic c=6f
xdbl dbl VSS cparasitic c=6f
xdblb dblb VSS cparasitic c=6f
xstp stp VSS cparasitic c=6f
xsample samp_en VSS cparasitic c=5f
xselp selp VSS cparasitic c=5f
xseln seln VSS cparasitic c=5f
xbuffer buf_en VSS cparasitic c=5f
.ends cabhold_wires
