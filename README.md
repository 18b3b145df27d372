# cabhold

cabhold is a differential bootstrapped track-and-hold, the sampling front end of a 10-bit, 20 MS/s SAR ADC on IHP SG13G2 with the 1.2 V sg13_lv devices. Each side samples onto 1 pF of cap_cmim through an NMOS switch whose gate is lifted to vin + k·VDD by a boost capacitor, and a 5-bit signed trim array cancels the differential pedestal. In test mode a serially loaded controller holds one sample for a programmed number of cycles and a mux and unity-gain buffer put either held node on the test pin, so a tester can read and trim the pedestal in production.

## Block diagram

```
 vinp ─50Ω─►┌─────────────────────── cabhold_core ───────────────────────┐
            │ bootsw P ─► holdp ◄─ Cs 1 pF ◄─ trim P (1, 2, 4, 8 units)   ├─► holdp ─► comparator
 vinn ─50Ω─►│ bootsw N ─► holdn ◄─ Cs 1 pF ◄─ trim N                      ├─► holdn ─► comparator
            └────▲ trk trkb dis gndp dbl dblb ──────────▲ stp, trim[4:0], vtrim
 clk ──► cabhold_clkgen ────────────────────────────────┘
            ▲ samp_en
 rst_n, test_en, sdi, sen ──► cabhold_ctrl (SystemVerilog, sg13g2 cells) ──► hold_o
            │ selp, seln, buf_en
 holdp, holdn ──► cabhold_testmux ──► tin ──► cabhold_testbuf ──► vtest (20 pF)
```

doc/cabhold_bootsw.png shows the schematic of one bootstrapped switch.

| Cell | Form | Contents |
|---|---|---|
| cabhold_core | xschem, with cabhold_bootsw and cabhold_trimarray; drawn in Magic (layout/cabhold_core.tcl) | both switches, sampling caps, cross-coupled feedthrough caps, trim array |
| cabhold_clkgen | xschem, written by cabhold_clkgen.py; drawn in Magic (layout/cabhold_clkgen.tcl) | delay line and phase gates from clk and samp_en |
| cabhold_testmux | xschem; drawn in Magic (layout/cabhold_testmux.tcl) | one transmission gate a side onto tin |
| cabhold_testbuf | xschem; drawn in Magic (layout/cabhold_testbuf.tcl) | two-stage Miller amplifier, NMOS input pair, rppd-referenced bias, power-down |
| cabhold_ctrl | SystemVerilog, placed and routed by the kit's OpenROAD flow | command shift register, side select, acquisition and hold counters, clock gate |
| cabhold | hand-written SPICE (spice/cabhold.spice) | the top level |

spice/cabhold.spice also holds two variants of the top level for the benches, with the same ports and analog blocks. In `cabhold_cosim` the controller's routed gate-level netlist runs in Icarus inside ngspice (XSPICE d_cosim) behind kit buffers at every pin, and in `cabhold_normal` tie cells hold its normal-mode outputs. doc/runtime.rst lists which bench uses which and what each run costs.

## Results

Every figure in the table comes from one whole `signoff run`: the one that .ci/run made on a clean clone of commit e7f25ef. In every transistor row the four analog blocks (the core, the clock generator, the test mux and the test buffer) are their extracted layouts, capacitance only, and the controller is the flow's routed netlist in kit cells. The kit cells that the benches put at the pins and ties are the kit's SPICE netlists, which is why signoff labels the deck rows "on the schematic". Model rows use parameters from block simulations of that same netlist at the corner. The worst corner is given, with the other corners in brackets. signoff/pending holds every row that is not met. doc/datasheet.rst gives the same figures for users, with the curves and the production trim procedure.

| Row | Limit | Worst figure | Corner | Status |
|---|---|---|---|---|
| function_tt | at most 2 LSB | 0.577 LSB | tt | met |
| function | at most 2 LSB | 0.960 LSB (0.577 tt, 0.584 ss_cold) | ff_hot | met |
| sfdr | at least 62 dB | 66.8 dB (87.0 tt, 71.4 ss_cold), set by HD3 | ff_hot | met |
| stress | at most 1.4 V | 1.667 V (1.595 tt, 1.529 ff_hot), inside a controller AND2 (X_168_) | ss_cold, 1.32 V | missed, out of reach with the kit's cells |
| stress_own | at most 1.4 V | 1.527 V (1.475 tt, 1.472 ff_hot), the discharge cascode MK (the bottom-plate switch MB at tt and ff_hot) with an input at VDD; 1.392 V (1.382 tt, 1.375 ff_hot) with the inputs in their range | ss_cold, 1.32 V | missed at the rails |
| stress_core_top_plate | at most 1.4 V | 1.320 V (1.320 tt, 1.320 ss_cold), core and clock generator alone | ff_hot, 1.32 V | met |
| stress_pause | at most 1.4 V | 1.391 V (1.380 tt, 1.372 ff_hot), the trim array's select inverter | ss_cold, 1.32 V | met |
| stress_edge | at most 1.4 V | 1.391 V (1.380 tt, 1.372 ff_hot), the trim array's select inverter | ss_cold, 1.32 V | met |
| stress_edge_slow_hot | at most 1.4 V | 1.392 V, the bottom-plate switch MB of side P, gate to input, steps starting 0.46 to 0.93 ns before clk's fall, every 0.02 ns on each side | ss, 85 C, 1.32 V | met |
| stress_powerup | at most 1.4 V | 1.391 V (1.381 tt, 1.374 ff_hot), the trim array's select inverter, six mismatch samples, 100 us and 1 ms ramps | ss_cold, 1.32 V | met |
| stress_switch | at most 1.4 V | 1.370 V (1.351 tt, 1.342 ff_hot) | ss_cold, 1.32 V | met |
| stress_top_plate | at most 1.4 V | 1.323 V (1.322 tt, 1.322 ss_cold) | ff_hot, 1.32 V | met |
| stress_charge | at most 1.4 V | 1.148 V (1.125 tt, 1.096 ff_hot) | ss_cold, 1.32 V | met |
| stress_discharge | at most 1.4 V | 1.245 V (1.151 tt, 1.053 ff_hot) | ss_cold, 1.32 V | met |
| pedestal_trimmed | at most 0.8 mV | 0.229 mV (0.204 tt, 0.183 ss_cold) | ff_hot, seed 6 of 10 | met |
| pedestal_pretrim | reported | 0.346 mV (0.297 tt, 0.234 ss_cold); 3 of 30 codes are -1, the rest 0 | ff_hot | stretch |
| trim_step | 0.3 to 0.5 mV | 0.412 to 0.418 mV | every corner | met |
| droop | at most 2 mV | 0.618 mV, about 0.33 mV of it the simulator's shunt | ff_hot | met |
| testpath | at most 0.3 mV | 0.061 mV (0.060 ss_cold, 0.048 ff_hot) | tt | met |
| power | at most 200 uW | 34.3 uW | tt | met |
| stability | at least 60 deg | 67.2 deg (70.9 tt, 71.0 ss_cold) | ff_hot | met |
| startup | at most 8 cycles | 1 cycle from rst_n's release after a 1 us supply ramp with the clock running; more after a faster ramp or a clock that starts after the supply, most at ss_cold, within 8 | every corner | met |
| model_agreement | at most 3 dB | 0.23 dB (model 86.75 dB, transistors 86.98 dB) | tt | met |
| model_sfdr | at least 62 dB | 65.7 dB on the model (86.7 tt, 71.2 ss_cold) | ff_hot | met |
| sfdr_nyquist | at least 60 dB | 60.2 dB on the model (81.2 tt, 64.9 ss_cold) | ff_hot | stretch |
| ctrl_bench | 0 failures | 0 | logic simulation | met |
| ctrl_reset | 0 unknown outputs | 0 | logic simulation | met |
| ctrl_route | 0 violations | 0 | routed layout | met |
| ctrl_setup | at least 0 ns | 18.69 ns | slow Liberty, 5 % derate | met |
| ctrl_hold | at least 0 ns | 0.098 ns | fast Liberty, 5 % derate | met |
| core_track_error (signoff/cabhold_core.toml) | at most 0.5 LSB | 0.0003 LSB | ff_hot | met |
| clkgen_hold_order, clkgen_track_order (signoff/cabhold_clkgen.toml) | in order | in order | every corner | met |
| clkgen_track_width | at least 22 ns | 23.10 ns (23.90 tt, 24.26 ff_hot) | ss_cold | met |
| clkgen_skip | track start within 2 ns of clk | 2.55 ns after clk (1.53 tt, 1.05 ff_hot) | ss_cold | missed |
| testmux_load (signoff/cabhold_testmux.toml) | at most 10 fF | 3.83 fF | ss_cold | met |
| testmux_leakage | at most 0.2 nA | 0.012 nA, nearly all the simulator's shunt | ff_hot | met |
| testbuf_settling (signoff/cabhold_testbuf.toml) | at most 400 ns | 246 ns (197 tt, 154 ff_hot) | ss_cold | met |
| testbuf_phase_margin | at least 65 deg | 67.3 deg (71.3 tt, 74.8 ss_cold) | ff_hot | met |

signoff/cabhold.toml ended in SIGNOFF OPEN. Its failing items are the stress row, which the controller's kit cells put out of reach, stress_own, which the inputs at the rails miss, and the design target of 1.35 V on stress_own (a [[goal]]), all in signoff/pending with their best figures. stress_own holds every sg13_lv device outside the kit's standard cells over the same stress runs, which include one with each input at VDD or VSS. With the inputs in their 0.2 to 1.0 V range the worst such device sees 1.392 V (the trim array's select inverter at ss_cold, kicked by stp), and the devices beside the series nodes of the IP's own gate stacks at most 1.382 V (ss_cold; 1.375 V tt, 1.367 V ff_hot, `stack_max_v`, which judges these nodes with the inputs in range). With an input at VDD the discharge cascode and the bottom-plate switch pass 1.4 V, so the datasheet limits each input to 0 to 1.15 V, with steps of at least 2 ns in that range and of at least 1 ns inside 0.2 to 1.0 V, since a faster fall while the switch tracks lifts the bottom-plate switch past 1.4 V (doc/notes/inputs-at-the-rails.md). The row stress_pause holds the same devices to 1.4 V as the clock starts again after 20 ms stopped low and 20 ms stopped high with the supply up (benches/stress_pause.sp, doc/notes/clock-pause-doubler.md), the row stress_edge as full-scale input steps with 1 ns edges start within 1 ns of the falling clk edge (benches/stress_edge.sp, doc/notes/input-step-at-hold-edge.md), the row stress_edge_slow_hot as such steps start every 0.02 ns from 0.93 to 0.46 ns before that edge with slow transistors at 85 C (benches/stress_edge_sweep.sp, doc/notes/trkb-kick-on-bottom-plate-switch.md), and the row stress_powerup on six mismatch samples as the clock first starts 1 ms after a supply ramp of 100 us or 1 ms with clk standing low (benches/stress_powerup.sp, doc/notes/latch-power-up-state.md). signoff/cabhold_clkgen.toml ended in SIGNOFF OPEN with clkgen_skip pending after three recorded attempts (doc/notes/clkgen-track-start-delay.md), and signoff/cabhold_core.toml, signoff/cabhold_testmux.toml and signoff/cabhold_testbuf.toml in SIGNOFF PASS, each with zero DRC errors in the kit's deck, an LVS match and its extraction. `make rules` gave LU.b margins of 10.4 um (core), 18.3 um (clock generator), 18.8 um (test mux) and 16.1 um (test buffer), and a smallest wide-line margin of 0.01 um (M3.e in the core, M1.e in the clock generator). All four planted faults were caught by their figures: early_doubler by stress_core_top_plate (1.563 V at ss_cold), small_boost_cap by model_sfdr (57.4 dB at ss_cold, more than 3 dB below the limit, with the transistors at 57.9 dB for the same slip in doc/notes/model-fault-slips.md), hold_count_off_by_one by ctrl_bench (38 failures), and layout_missing_via by LVS. The whole .ci/run took 1,943 s (32 minutes) on eight cores with nothing else running, and 10,835 s (181 minutes) of CPU time, inside the project's budget of 45 minutes and 200 CPU-minutes. stress_powerup's 36 runs take about 9 CPU-minutes of it, and stress_edge_sweep about 4. The runs on commits 92cedf5 to ae0e623 took 53 to 56 minutes and 277 to 290 CPU-minutes on a slower machine, whose stress_rails deck took 32 s of CPU time at tt against 27 s in this run (doc/runtime.rst).

The model's long records, its static sweep, SFDR against input frequency and droop against temperature are make targets outside CI, recorded in doc/model.rst. Of the droop row's 0.607 mV on commit 0c3910c, 0.330 mV was the 100 Gohm shunt that the simulator options place on every node and 0.277 mV came from the devices, found by extrapolating runs of the droop deck at four shunts to none (doc/notes/droop-shunt-share.md); the row now reads 0.618 mV. On the model with each corner's parameters (`make model-plots`, commit 365dd43), ff_hot is the worst corner for SFDR against input frequency: 65.8 dB at 4.84 MHz and 60.5 dB at 9.84 MHz.

Outside CI, `make sfdr-seeds` on commit 365dd43 ran the sfdr bench at ff_hot on five mismatch seeds of the four extracted blocks: the worst SFDR is 66.59 dB (seed 4), against 66.90 dB at nominal, and HD3 sets it on every seed, while HD2, which only the sides' mismatch makes, lies between -93.5 and -84.1 dBc. Each block's shortest bench also ran at the crossings of the ranges on the schematic (doc/crossings.rst, `make crossings`, on commit ea6087a), and a planted 2 mV pedestal asymmetry gave the pedestal's drift from tt to the other corners on the extracted core (doc/notes/pedestal-drift-asymmetry.md, commit b334203). At both slow crossings at 1.08 V the clock generator's bench misses its own 2 ns check on the start of the track phase after a skipped period, which stays listed in signoff/pending.

## Getting started

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice with XSPICE and its Icarus shim (ivlng.so and libvvp.so in its library folder), xschem, Yosys with read_slang, OpenROAD with OpenSTA (`openroad`, `sta`), OpenROAD-flow-scripts under `$FLOW_HOME` (by default /opt/orfs/flow), KLayout, Icarus Verilog 13, Verilator 5 and `signoff`, the project's sign-off tool. Two commands do the rest of the set-up (Python packages, the xschem folder, netlists, the layout and the controller's place and route) on a fresh machine:

```
make tt      # the main function at typical, through signoff
make test    # the measurement and controller tests
```

`make model-plots` runs the model's block simulations at each corner and then its long records and static sweep at tt, SFDR against input frequency and droop against temperature at every corner, and writes doc/model_sfdr_frequency.png and doc/model_droop.png (doc/model.rst). `make sfdr-seeds` runs the sfdr bench at ff_hot on five mismatch seeds of the extracted blocks (benches/seeds.toml, outside CI, about 15 minutes with five runs at a time), since the sfdr row at nominal never sees HD2, which only the two sides' mismatch makes.

doc/datasheet.rst is the user guide: ports, modes and timing, every row with its figure, the main curves and the production trim procedure. Its plots come from committed scripts in doc/plots/ run on a named run: `make plots RUN=FOLDER RUN_NAME="..."` redraws the spectrum and the pedestal over the seeds from a whole signoff run's folder, and the trim transfer from `make trim-transfer` (every code at tt, benches/datasheet.toml, outside CI, about 8 minutes).

`signoff run signoff/cabhold.toml` runs every row at every corner. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its reason. CI (`.ci/run`) builds everything from source, runs `signoff run` on each configuration in signoff/, prints signoff/pending and runs `make test`.

Every analog block is drawn by one Magic script of its own, layout/BLOCK.tcl, on the drawing procedures of layout/draw.tcl (rectangles, cuts, via stacks, pins, kit devices and MIM units, with mirroring for the two sides). `make layout` (part of `make all`) runs each script to write build/gds/BLOCK.gds. Each block has a sign-off configuration of its own, signoff/BLOCK.toml, that judges it alone: the kit's DRC deck, LVS, a capacitance-only extraction and one short row on the block's own bench.

| Block | Size | Matching | Own row (signoff/BLOCK.toml) |
|---|---|---|---|
| cabhold_core | 101.8 by 180.9 um | switches ABBA, sampling and trim caps common-centroid with dummies, both sides mirrored | core_track_error, at most 0.5 LSB after a full-scale step (benches/core.sp); the planted layout fault |
| cabhold_clkgen | 73.4 by 46.3 um | delay line in one row in signal order with each node's MIM at its slot, phase gates in the edge order, outputs on the right edge in the core's pin order | clkgen_hold_order, clkgen_track_order, clkgen_track_width (at least 22 ns) and clkgen_skip (benches/blocks/cabhold_clkgen_tb.sp) |
| cabhold_testmux | 6.4 by 4.7 um | both transmission gates mirrored about the centre line | testmux_load (at most 10 fF) and testmux_leakage (at most 0.2 nA) |
| cabhold_testbuf | 45.2 by 44.4 um | input pair and mirror ABBA with dummies, tail, bias diode and second-stage source from one finger in one row, Miller cap as one MIM, the rppd bias resistor in seven straight strips with dummies | testbuf_settling (at most 400 ns to 0.05 mV) and testbuf_phase_margin (at least 65 deg with 20 pF) |

Every bench of signoff/cabhold.toml simulates the four extracted blocks, and the controller is the flow's routed netlist. The wires between the blocks are still the estimated loads of cabhold_wires in spice/cabhold.spice, 5 to 8 fF a net, until the top level is drawn. `make pictures` draws the schematic and layout pictures in doc/ from the committed sources: the schematic with xschem and cairosvg (doc/plots/schematic.py), the layouts with KLayout (layout/plot.py).

| Picture | Drawn from | Sources at commit |
|---|---|---|
| doc/cabhold_bootsw.png | xschem/cabhold_bootsw.sch | 1c19539 |
| doc/cabhold_core_layout.png | layout/cabhold_core.tcl on layout/draw.tcl | 1c19539 |
| doc/cabhold_blocks_layout.png | the four blocks' scripts, side by side: core, clock generator, test mux, test buffer | 1c19539 |

The controller goes through the kit's stock OpenROAD-flow-scripts flow for ihp-sg13g2, from RTL to a routed and filled layout. `make ctrl` (part of `make all`) runs the flow's own Makefile from `$FLOW_HOME` with the configuration flow/config.mk and the constraints flow/cabhold_ctrl.sdc, and writes everything under build/ctrl/flow (the log is build/ctrl/flow/flow.log). The flow repairs setup and hold at the slow and fast Liberty corners together. The flow's final netlist (6_final.v, with its clock tree buffers, timing repair buffers and the tree's dummy load) is copied to build/ctrl/cabhold_ctrl.v, and every bench uses it, as transistors through build/ctrl/cabhold_ctrl.spice and co-simulated through build/ctrl/cabhold_ctrl_cosim.vvp. The converter, `python3 -m cabhold.netlist`, leaves out the filler cells (sg13g2_fill_1 to sg13g2_fill_8), whose kit subcircuits are empty and which the flow already omits from 6_final.v, and fails on any other cell that has no kit subcircuit. It also keeps the RTL's port order, because the flow sorts the ports by name and the top level connects them by position.

The bench ctrl_flow judges the routed controller. It reads the detailed router's violation count from the flow's metrics and runs OpenSTA on the final netlist and the parasitics that the flow extracts with its one set of RC rules, twice, once with the kit's slow Liberty (1.08 V, 125 C) for setup and once with the fast Liberty (1.32 V, -40 C) for hold. Every cell and net delay is derated by 5 % in the direction that hurts, and a missing file, an OpenSTA warning or an unreadable slack fails the bench.

`make crossings` runs each block's shortest bench at the crossings of the ranges that the three corners leave out (benches/crossings.toml, outside CI, about 40 minutes with two runs at a time) and writes doc/crossings.rst.

`make rules` runs layout/rules.py on every drawn block (build/gds/BLOCK.gds) and prints the margin of two of the kit's layout rules with the place of the worst case. LU.b requires every point of N+ active outside an n-well to lie within 20 µm of a substrate tie, and the wide-line rules (M1.e, M1.f, M2.e to M5.f and TM2.bR) require more space beside wide lines over long parallel runs. The target fails when a margin is negative, when a block's GDS, its top cell or a layer is missing, or when the file can't be read. A layer that a block doesn't use must be named in its `RULES_FLAGS_BLOCK` (the clock generator, the test mux and the test buffer name TopMetal2; `RULES_FLAGS` applies to the core), and the script then fails if that layer has shapes.

## Controller benches

The controller has two logic benches, which signoff runs once each as command benches (`make ctrl-bench` and `make ctrl-reset`). Both read the gate-level netlist that the Make variable `CTRL_NETLIST` names, build/ctrl/cabhold_ctrl.v from `make ctrl` by default, and neither rebuilds it. A missing tool, a failed compilation or a missing summary line makes the bench exit with an error.

ctrl_bench (benches/ctrl_bench_tb.sv) drives the controller and the real-number model from a 20 MHz clock, with a differential sine of 0.8 V peak on vinp and vinn. It runs once on the RTL in Verilator and once on the gate-level netlist with the kit's cell Verilog in Icarus, and prints the sum of both runs' failures as `failures`. Commands are shifted in MSB first on falling clk edges while sen is high. The bench checks these cases:

| Case | Expected |
|---|---|
| Normal mode after reset | samp_en high, selp, seln, buf_en and hold_o low, and the model holds vinp and vinn at every falling edge |
| Reads with N = 1, 2, 8, 37, 128 and 255, on both sides | eight acquisition cycles, then samp_en low and hold_o high for exactly N cycles, and vtest equal to the selected side's input at the sampling edge and different from the other side's |
| N = 0, and commands of 1, 8, 10, 17 and 18 bits | no hold and no change of side for 30 cycles |
| A command during a hold, during an acquisition, or across the end of a hold | the running read keeps its count and side, and no second read follows |
| test_en low during a hold (in either clock phase) or an acquisition | samp_en high and buf_en, selp and seln low at the next falling edge, and a later command works |
| rst_n low during a hold | outputs at their reset values at once |

A monitor also counts every change of samp_en while clk is high.

ctrl_reset (benches/ctrl_reset_tb.sv) runs only on the gate-level netlist in Icarus. Every run starts either with every flop unknown or with a state of random bits (seeds 1 to 8) forced into each flop and the clock gate, keeps the clock running for four cycles, holds rst_n low for three cycles and then releases it, once with test_en low and once with test_en high. The outputs are sampled every 5 ns from 1 ns after rst_n falls until 40 cycles after the release, and in test mode also through one read. `unknown_outputs` counts each output that is X or Z at a sample, and `wrong_outputs` counts samples whose known outputs are not at their reset values. The script fails if the netlist holds a storage cell other than a kit flop or clock gate, because its state could not be loaded.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | core supply and ground |
| vtrim | supply | 0.2 V | trim step level |
| vinp, vinn | analog in | 0.2 to 1.0 V, 0.6 V common mode | input, from a 50 Ω source |
| holdp, holdn | analog out | as input | held nodes, each loaded by one comparator input |
| clk | digital in | 20 MHz, 50 % | high tracks, the falling edge samples |
| trim[4:0] | digital in | static | trim[4] selects the side (0 steps P, 1 steps N), trim[3:0] the magnitude |
| rst_n | digital in | | asynchronous controller reset, active low |
| test_en | digital in | | 0 normal mode, 1 test mode |
| sdi, sen | digital in | | serial command, shifted on falling clk edges while sen is high |
| vtest | analog out | | test pin, 20 pF |
| hold_o | digital out | | high while a test-mode hold lasts |

## Repository

| Folder | Contents |
|---|---|
| xschem/ | leaf-cell schematics and symbols. The switch, the core sheet, the test mux and the test buffer are drawn by hand. cabhold_trimarray.py and cabhold_clkgen.py write the two regular sheets through sheet.py (`make schematics`). |
| spice/ | the hand-written top level |
| layout/ | each drawn block's Magic script, the shared drawing procedures (draw.tcl), the layout plot and the project's own rule measures (rules.py) |
| rtl/, flow/, mk/ | the controller, the real-number model, the controller's flow configuration and constraints, and make rules |
| benches/ | ngspice decks and command benches for every row, and the controller's logic benches; benches/blocks/ has each block's own bench |
| cabhold/ | measurements (spectrum, pedestal, stress scan, settling) and the netlist converter |
| signoff/ | the sign-off configurations of the IP and of the core alone, the locked limits and the pending list |
| tests/ | pytest suites, the controller's Icarus smoke bench, the planted faults and the rule script's cases (tests/cases/rules/) |
| doc/ | the datasheet and its plot scripts (doc/plots/), the model's page, the design review, run times, the crossings page and design notes |
