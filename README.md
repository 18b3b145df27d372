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
| cabhold_core | xschem, with cabhold_bootsw and cabhold_trimarray | both switches, sampling caps, cross-coupled feedthrough caps, trim array |
| cabhold_clkgen | xschem | delay line and phase gates from clk and samp_en |
| cabhold_testmux | xschem | one transmission gate a side onto tin |
| cabhold_testbuf | xschem | two-stage Miller amplifier, NMOS input pair, rppd-referenced bias, power-down |
| cabhold_ctrl | SystemVerilog, synthesised by Yosys | command shift register, side select, acquisition and hold counters, clock gate |
| cabhold | hand-written SPICE (spice/cabhold.spice) | the top level |

spice/cabhold.spice also holds two variants of the top level for the benches, with the same ports and analog blocks. In `cabhold_cosim` the controller's synthesised gate-level netlist runs in Icarus inside ngspice (XSPICE d_cosim) behind kit buffers at every pin, and in `cabhold_normal` tie cells hold its normal-mode outputs. doc/runtime.rst lists which bench uses which and what each run costs.

## Results

Every figure below comes from the schematic, because no block is drawn yet. Rows marked CI come from the whole `signoff run` that .ci/run made on commit bb727c7. That run could not read the controller's netlist for the rows that run at every corner (testpath, startup and function away from tt), so those figures come from the benches of a second whole run on 6092cba or from `signoff sim signoff/cabhold.toml BENCH --corner CORNER` runs, at the commit named. The worst corner is given. signoff/pending holds every row that is not met.

| Row | Limit | Worst figure | Corner | Status | Run |
|---|---|---|---|---|---|
| function_tt | at most 2 LSB | 0.64 LSB | tt | met | CI, bb727c7 |
| function | at most 2 LSB | 3.49 LSB (0.64 at tt, 0.48 at ss_cold) | ff_hot | missed | function bench of the whole run on 6092cba |
| sfdr | at least 62 dB | 59.2 dB (71.3 at tt, 93.8 at ss_cold) | ff_hot | missed | CI, bb727c7 |
| stress | at most 1.4 V | 2.07 V | ss_cold, 1.32 V | missed | CI, bb727c7 |
| stress_switch | at most 1.4 V | 1.245 V | ss_cold, 1.32 V | met | CI, bb727c7 |
| stress_top_plate | at most 1.4 V | 1.428 V (1.33 at tt and ff_hot) | ss_cold, 1.32 V | missed | CI, bb727c7 |
| stress_charge | at most 1.4 V | 1.300 V | ss_cold, 1.32 V | met | CI, bb727c7 |
| pedestal_trimmed | at most 0.8 mV | 0.213 mV | ff_hot, seed 10 of 10 | met | CI, bb727c7 |
| pedestal_pretrim | reported | 0.367 mV | over 30 seeds and corners | stretch | CI, bb727c7 |
| trim_step | 0.3 to 0.5 mV | 0.403 to 0.408 mV | every corner | met | CI, bb727c7 |
| droop | at most 2 mV | 0.60 mV (side P) | ff_hot | met | CI, bb727c7 |
| testpath | at most 0.3 mV | 0.080 mV (0.072 at tt, 0.056 at ff_hot) | ss_cold | met | testpath at every corner on 84da870, controller co-simulated |
| power | at most 200 uW | 21.7 uW | tt | met | CI, bb727c7 |
| stability | at least 60 deg | 69.0 deg | ff_hot | met | CI, bb727c7 |
| startup | at most 8 cycles | 1 cycle | every corner | met | startup at every corner on 84da870, controller co-simulated |
| model_agreement, sfdr_nyquist | | not built | | pending | |
| ctrl_bench, ctrl_reset, ctrl_route, ctrl_setup, ctrl_hold | | not built | | pending | |

The testpath and startup rows come from `signoff sim` runs of those benches on 84da870, where the controller runs as its gate-level netlist in Icarus (`cabhold_cosim`); the core is that of 48a76e2. doc/runtime.rst gives the other benches' figures with the co-simulated controller and the shorter trim and power runs.

## Getting started

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice with XSPICE and its Icarus shim (ivlng.so and libvvp.so in its library folder), xschem, Yosys with read_slang, Icarus Verilog and `signoff`, the project's sign-off tool. Two commands do the rest of the set-up (Python packages, the xschem folder, netlists and the controller's synthesis) on a fresh machine:

```
make tt      # the main function at typical, through signoff
make test    # the measurement and controller tests
```

`signoff run signoff/cabhold.toml` runs every row at every corner. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its reason. CI (`.ci/run`) builds everything from source, runs `signoff run` on each configuration in signoff/, prints signoff/pending and runs `make test`.

`make crossings` runs each block's shortest bench at the crossings of the ranges that the three corners leave out (benches/crossings.toml, outside CI, about 40 minutes with two runs at a time) and writes doc/crossings.rst.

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
| rtl/, flow/, mk/ | the controller, its synthesis script and make rules |
| benches/ | ngspice decks and command benches for every row; benches/blocks/ has each block's own bench |
| cabhold/ | measurements (spectrum, pedestal, stress scan, settling) and the netlist converter |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest suites, the controller's Icarus bench and the planted faults |
| doc/ | the design review, run times, the crossings page and design notes |
