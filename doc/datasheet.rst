cabhold datasheet
=================

cabhold is a differential bootstrapped track-and-hold for the input of a 10-bit, 20 MS/s SAR ADC on
IHP SG13G2, built from the 1.2 V sg13_lv devices. Each side samples onto 1 pF of cap_cmim through an
NMOS switch whose gate is lifted to vin + k·VDD by a boost capacitor, so the switch's on-resistance
stays nearly independent of the input. A 5-bit signed trim array cancels the differential pedestal,
and a test mode puts either held node on a buffered test pin, so a tester can read and trim the
pedestal in production.

.. image:: cabhold_core_layout.png
   :width: 40%

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Function
   * - cabhold_core (drawn)
     - both bootstrapped switches with their clock doublers and boost capacitors, the two 1 pF
       sampling capacitors, the cross-coupled feedthrough capacitors and the trim array
   * - cabhold_clkgen (drawn)
     - the non-overlapping phases of the hold and track edges from clk and samp_en, and the trim step
       stp
   * - cabhold_testmux (drawn)
     - one transmission gate a side onto the test buffer's input, powered down in normal mode
   * - cabhold_testbuf (drawn)
     - two-stage Miller amplifier in unity gain that drives the 20 pF test pin, powered down in
       normal mode
   * - cabhold_ctrl
     - the test-mode controller, kit standard cells placed and routed by the kit's OpenROAD flow

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply VDD
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 85 C
   * - Clock
     - 20 MHz, 50 % duty cycle. It may stop at either level with the supply up, and may stand low
       while the supply ramps up.
   * - Input
     - 1.6 Vpp differential full scale at 0.6 V common mode, from 50 Ω. A full-scale step that
       starts within 1 ns of the falling edge of clk must take at least 1 ns.
   * - Trim level vtrim
     - 0.2 V
   * - Load
     - one comparator input on each held node, up to 20 pF on vtest

Absolute maximum ratings
------------------------

Every device of the IP stays under the kit's 1.4 V across gate, source and drain at a 1.32 V
supply while each input stays between 0 and 1.15 V and each step of an input takes at least 2 ns,
or at least 1 ns while the input stays inside its 0.2 to 1.0 V range. A step between 0 and 1.15 V
with a 1 ns edge during track puts up to 1.42 V on the bottom-plate switch at ss, 85 C, because the
falling input pulls the switch's source down faster than the boost capacitor's bottom plate follows.
With an input at VDD the bottom-plate switch and the discharge cascode of that side reach 1.527 V at
ss_cold, because the switch gate then sits at vin + k·VDD. The runs behind these limits are listed
in doc/notes/inputs-at-the-rails.md. Keep the driver of each input inside them, also when it is
overloaded or powers up.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Minimum
     - Maximum
   * - Supply VDD
     - 0 V
     - 1.32 V
   * - vinp, vinn
     - 0 V
     - 1.15 V
   * - Edge of an input step between 0 and 1.15 V
     - 2 ns
     -
   * - Edge of an input step inside 0.2 to 1.0 V
     - 1 ns
     -

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
     - core supply and ground
   * - vtrim
     - supply
     - 0.2 V
     - level that the selected trim units step to
   * - vinp, vinn
     - analog in
     - 0.2 to 1.0 V, 0.6 V common mode
     - input, 1.6 Vpp differential full scale, from a 50 Ω source
   * - holdp, holdn
     - analog out
     - as the input
     - held nodes, each loaded by one comparator input (at most 20 fF)
   * - clk
     - digital in
     - 20 MHz, 50 % duty cycle
     - high tracks, the falling edge samples
   * - trim[4:0]
     - digital in
     - static
     - trim[4] selects the side that steps (0 P, 1 N), trim[3:0] the number of units
   * - rst_n
     - digital in
     -
     - asynchronous controller reset, active low
   * - test_en
     - digital in
     -
     - 0 normal mode, 1 test mode
   * - sdi, sen
     - digital in
     -
     - serial command, shifted on falling clk edges while sen is high
   * - vtest
     - analog out
     - 0.55 to 0.65 V
     - test pin, loaded with up to 20 pF
   * - hold_o
     - digital out
     -
     - high while a test-mode hold lasts

Normal mode
-----------

With test_en low, every clk period is a track phase of 25 ns followed by a hold phase of 25 ns in
which the SAR converts. The switch opens on the falling edge of clk, after a fixed edge order inside
the clock generator. The top-plate PMOS of the boost circuit stops conducting first, and the
switch's gate is then discharged through its cascode at a controlled slope. Both start on the same
edge of the clock generator, and the cascode conducts only once its lower node has fallen a
threshold below VDD, which gives the PMOS time to open. The switch cuts off when the gate passes
vin + VT. The boost capacitor's bottom plate is then grounded, the clock doubler recharges the boost
capacitor, and stp steps the selected trim units from ground to vtrim. The rising edge of clk undoes
these steps in reverse order, and the gate rises to vin + k·VDD in 1.7 ns at tt (3.4 ns at ss_cold).
The held value is read 20 ns after the falling edge of clk, as the sfdr row does.

The test mux and test buffer are powered down, and the controller's clock is gated off, so the
normal-mode supply power is that of the switches, their doublers, the clock generator and the trim
drivers.

Test mode
---------

With test_en high, the controller enables the buffer, and the track-and-hold keeps sampling every
cycle until a command arrives. A command has nine bits, shifted in most significant bit first on the
falling edges of clk while sen is high.

.. list-table::
   :header-rows: 1

   * - Bit
     - Name
     - Meaning
   * - 8
     - side
     - 0 reads holdp, 1 reads holdn
   * - 7 to 0
     - N
     - hold length in clk cycles, 1 to 255

When sen falls after exactly nine bits, the controller selects the side, lets the track-and-hold
sample normally for 8 acquisition cycles, and then holds samp_en low for N cycles. During those
cycles hold_o is high and vtest carries the selected held node. Sampling then resumes. The controller
ignores a command with N = 0, a command of any other length, and a command that arrives while a read
is running. Taking test_en low ends test mode at the next falling edge of clk, also in the middle of
a hold, and powers the test path down.

Read vtest in the last cycle of a hold of 8 cycles, as the testpath row does. Because both reads of
a pedestal measurement pass through the same buffer, its offset cancels in P minus N.

Performance
-----------

Every figure below comes from one whole ``signoff run``, the one that .ci/run made on a clean clone
of commit e7f25ef. The view column says what was simulated. "Extracted" means the extracted layouts
(capacitance only) of all four analog blocks, the core, the clock generator, the test mux and the
test buffer, with the controller as the flow's routed netlist in kit cells. "Model" means the real-number model with
parameters from block simulations of that same netlist at the corner. The worst corner is given,
with the other corners in brackets. A stretch row is reported and gates nothing.

.. list-table::
   :header-rows: 1
   :widths: 22 16 30 14 12

   * - Row
     - Limit
     - Figure
     - Corner
     - View
   * - SFDR at 4.84375 MHz (sfdr)
     - at least 62 dB
     - 66.8 dB (87.0 tt, 71.4 ss_cold), set by HD3
     - ff_hot
     - extracted
   * - Held error, DC levels (function)
     - at most 2 LSB
     - 0.96 LSB (0.58 tt, 0.58 ss_cold)
     - ff_hot
     - extracted
   * - Held error at typical (function_tt)
     - at most 2 LSB
     - 0.58 LSB
     - tt
     - extracted
   * - Device stress at 1.32 V (stress)
     - at most 1.4 V
     - 1.667 V (1.595 tt, 1.529 ff_hot), inside the controller's kit cells; missed
     - ss_cold
     - extracted
   * - Every device outside the kit's cells, inputs anywhere from VSS to VDD (stress_own)
     - at most 1.4 V
     - 1.527 V (1.475 tt, 1.472 ff_hot) with an input at VDD, 1.392 V with the inputs in range; missed
     - ss_cold
     - extracted
   * - Switch gate to held node (stress_switch)
     - at most 1.4 V
     - 1.370 V (1.351 tt, 1.342 ff_hot)
     - ss_cold
     - extracted
   * - Top-plate PMOS drain to source (stress_top_plate)
     - at most 1.4 V
     - 1.323 V (1.322 tt, 1.322 ss_cold)
     - ff_hot
     - extracted
   * - Charge device gate to source (stress_charge)
     - at most 1.4 V
     - 1.148 V (1.125 tt, 1.096 ff_hot)
     - ss_cold
     - extracted
   * - Discharge cascode drain to source (stress_discharge)
     - at most 1.4 V
     - 1.245 V (1.151 tt, 1.053 ff_hot)
     - ss_cold
     - extracted
   * - Top-plate PMOS, core and clock generator alone (stress_core_top_plate)
     - at most 1.4 V
     - 1.320 V (1.320 tt, 1.320 ss_cold)
     - ff_hot
     - extracted
   * - Every device outside the kit's cells as the clock starts after a pause (stress_pause)
     - at most 1.4 V
     - 1.391 V (1.380 tt, 1.372 ff_hot)
     - ss_cold
     - extracted
   * - Every device outside the kit's cells with 1 ns input steps at the hold edge (stress_edge)
     - at most 1.4 V
     - 1.391 V (1.380 tt, 1.372 ff_hot)
     - ss_cold
     - extracted
   * - The same with step starts every 0.02 ns from 0.93 to 0.46 ns before clk's fall, slow
       transistors at 85 C (stress_edge_slow_hot)
     - at most 1.4 V
     - 1.392 V
     - ss, 85 C
     - extracted
   * - Every device outside the kit's cells as the clock starts 1 ms after a 100 µs or 1 ms supply
       ramp with clk low, six mismatch samples (stress_powerup)
     - at most 1.4 V
     - 1.391 V (1.381 tt, 1.374 ff_hot)
     - ss_cold
     - extracted
   * - Pedestal after trim, 10 seeds (pedestal_trimmed)
     - at most 0.8 mV
     - 0.229 mV (0.204 tt, 0.183 ss_cold)
     - ff_hot, seed 6
     - extracted
   * - Pedestal before trim, 10 seeds (pedestal_pretrim)
     - stretch
     - 0.346 mV; codes 0 (27 runs) and -1 (3 runs)
     - ff_hot
     - extracted
   * - Trim unit step (trim_step)
     - 0.3 to 0.5 mV
     - 0.412 to 0.418 mV
     - every corner
     - extracted
   * - Droop over 1 µs (droop)
     - at most 2 mV
     - 0.618 mV, of which about 0.33 mV is the simulator's shunt
     - ff_hot
     - extracted
   * - Test path agreement (testpath)
     - at most 0.3 mV
     - 0.061 mV (0.060 ss_cold, 0.048 ff_hot)
     - tt
     - extracted
   * - Normal-mode power (power)
     - at most 200 µW
     - 34.3 µW
     - tt
     - extracted
   * - Test buffer phase margin, 20 pF (stability)
     - at least 60°
     - 67.2° (70.9 tt, 71.0 ss_cold)
     - ff_hot
     - extracted
   * - Cycles to a valid held output, counted from rst_n's release after a 1 µs supply ramp with
       the clock running (startup)
     - at most 8
     - 1
     - every corner
     - extracted
   * - Core tracking error after a full-scale step (core_track_error)
     - at most 0.5 LSB
     - 0.0003 LSB
     - ff_hot
     - extracted core alone
   * - Model SFDR against the transistors (model_agreement)
     - at most 3 dB
     - 0.23 dB (model 86.75 dB, transistors 86.98 dB)
     - tt
     - model and extracted
   * - SFDR at 4.84375 MHz on the model (model_sfdr)
     - at least 62 dB
     - 65.7 dB (86.7 tt, 71.2 ss_cold)
     - ff_hot
     - model
   * - SFDR at 9.84375 MHz on the model (sfdr_nyquist)
     - stretch, 60 dB
     - 60.2 dB (81.2 tt, 64.9 ss_cold)
     - ff_hot
     - model
   * - Controller bench failures (ctrl_bench)
     - 0
     - 0
     - none
     - RTL and routed netlist, logic simulation
   * - Unknown outputs after reset (ctrl_reset)
     - 0
     - 0
     - none
     - routed netlist in Icarus
   * - Routing violations (ctrl_route)
     - 0
     - 0
     - none
     - routed layout
   * - Setup slack, slow Liberty, 5 % derate (ctrl_setup)
     - at least 0 ns
     - 18.69 ns
     - slow
     - routed layout
   * - Hold slack, fast Liberty, 5 % derate (ctrl_hold)
     - at least 0 ns
     - 0.098 ns
     - fast
     - routed layout

The start-up figure holds for the power-up named in its row. After a 10 ns supply ramp with rst_n
released 7.5 ns later, the held output is valid from the second falling edge of clk at tt and ff_hot
and from the third at ss_cold, and when the clock starts about 115 ns after such a ramp, from the
second at tt and ss_cold (scratch copies of benches/startup.sp on the extracted blocks of commit
6b9cbb0). Every case stays within the limit of 8 cycles, so size the number of conversions to
discard after power-up from that limit rather than from the figure of 1.

Two stress rows are not met. In the stress row the series-stack nodes inside some of the
controller's kit cells float past the rails on input edges, and three syntheses with restricted cell
sets did not bring those cells below 1.67 V, so the row is printed as unmet with its best figure.
stress_own holds every device that the IP draws, with one of the stress runs driving each input to
VDD or VSS as an overloaded driver would. With an input at VDD the discharge cascode and the
bottom-plate switch of that side reach 1.527 V at ss_cold, so the inputs must stay inside the
absolute maximum ratings above. With the inputs in their 0.2 to 1.0 V range every device that the IP
draws stays at or below 1.392 V (the trim array's select inverter at ss_cold), and the switch, the
boost circuit and the discharge path at or below 1.366 V (ff_hot), where dis rings past VDD on the
gate of MD. The same holds when the clock starts after a pause at either level
(stress_pause), when the clock first starts 1 ms after a slow supply ramp with clk standing low
(stress_powerup, six mismatch samples at each corner), and when a full-scale input step with a 1 ns
edge starts within 1 ns of the falling edge of clk (stress_edge, and stress_edge_slow_hot with start
times 0.02 ns apart at ss, 85 C). A step with a 0.2 ns edge at that time puts up to 1.64 V between
the switch's gate and its input, because the gate cannot follow the input once the top-plate PMOS
has opened, so the input conditions above ask for edges of at least 1 ns there
(doc/notes/input-step-at-hold-edge.md).

On five mismatch seeds at ff_hot the SFDR at 4.84375 MHz lies between 66.59 and 66.99 dB, still set
by HD3, and HD2, which only the mismatch between the two sides makes, between -93.5 and -84.1 dBc
(``make sfdr-seeds``, commit 365dd43, all four blocks extracted).

The kT/C noise is an estimate from ``.noise``, because ngspice has no periodic noise analysis and
its devices are silent in transient: 86 µV rms differential at tt (73 µV at ss_cold, 98 µV at
ff_hot), which with full-scale input gives an SNDR of 75.9 dB on the model at tt and 65.2 dB at
ff_hot, where HD3 dominates (model runs of ``make model-plots`` on commit 365dd43).

Curves
------

The spectrum of the held differential output at 4.84375 MHz, 128 samples at tt, comes from the sfdr
run of the same CI run (doc/plots/spectrum.py). HD3 sets the SFDR at every corner, because the
differential circuit cancels the even-order terms up to the two sides' matching.

.. image:: spectrum.png

SFDR against input frequency comes from the model with each corner's parameters (``make
model-plots``, commit 365dd43, all four blocks extracted). It falls with frequency, because the
switch's on-resistance changes with the input and the cut-off instant moves with it, and ff_hot is
the worst corner: 65.8 dB at 4.84 MHz and 60.5 dB at 9.84 MHz, where tt gives 86.1 and 81.4 dB and
ss_cold 71.9 and 65.7 dB. At ff_hot the SFDR passes 62 dB up to about 8 MHz. SNDR uses the kT/C
noise estimated from ``.noise``.

.. image:: model_sfdr_frequency.png

Droop against temperature comes from the model with each corner's parameters, held at one
full-scale extreme with the input at the other (``make model-droop``, commit 365dd43). The model
carries the devices' leakage alone. The droop row on the transistors also carries the simulator's
100 GΩ shunt from every node to ground, which adds about 0.33 mV at 1.0 V
(doc/notes/droop-shunt-share.md), so its 0.618 mV at ff_hot is the more pessimistic figure.

.. image:: model_droop.png

The pedestal at zero input before and after trim over the ten mismatch seeds comes from the trim
runs of the same CI run (doc/plots/pedestal.py). Each seed's code is found at tt, 1.2 V and 27 C and
applied at every corner. With a pre-trim pedestal below 0.35 mV, most seeds keep code 0.

.. image:: pedestal.png

The trim transfer gives the differential pedestal at every code at tt, zero input, with no mismatch
(``make trim-transfer``, commit c03642c, doc/plots/trim_transfer.py). The line through all 31 codes
has a slope of 0.410 mV per unit, and no code lies further than 0.13 units from it. The largest
step, from 7 to 8 units, is 0.51 mV.

.. image:: trim_transfer.png

Layout
------

Every analog block is drawn in Magic and judged alone by its own sign-off configuration: zero errors
in the kit's DRC deck, an LVS match and its extraction, in the same CI run.

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Matching and placement
   * - cabhold_core
     - 101.8 by 180.9 µm
     - both switches as interleaved fingers (ABBA), both boost circuits mirrored, each sampling
       capacitor an 8 by 4 common-centroid array of equal units with a ring of dummies, the trim
       array's units common-centroid with dummies, and the wiring of both sides, of stp and of the
       gates to both held nodes mirrored
   * - cabhold_clkgen
     - 73.4 by 46.3 µm
     - the delay line in one row in signal order with each node's MIM load at its slot, the phase
       gates in a second row in the edge order, and the seven phases on the right edge in the
       core's pin order (trk at the top, stp at the bottom, 1.5 µm apart)
   * - cabhold_testmux
     - 6.4 by 4.7 µm
     - both transmission gates mirrored about the centre line, so each held node sees the same
       off-state load and leakage
   * - cabhold_testbuf
     - 45.2 by 44.4 µm
     - input pair and mirror interdigitated (ABBA) with dummies, the tail, bias diode and
       second-stage source from one finger in one row, the Miller capacitor as one MIM and the rppd
       bias resistor as seven straight strips with a dummy on each side

``make rules`` gave LU.b margins of 10.4 µm or more and a smallest wide-line margin of 0.01 µm on
every block. The blocks are not yet placed in one macro beside the routed controller, so the wires
between them are still estimated (5 to 8 fF a net).

.. image:: cabhold_blocks_layout.png

Production trim procedure
-------------------------

The pedestal is trimmed once per part at the tester's conditions. The trim code must be held in a
register outside the macro (fuses, one-time programmable memory or a configuration register of the
product chip) that drives trim[4:0] statically from power-up.

1. Apply zero differential input (vinp = vinn = 0.6 V), set test_en high and write code 0 to the
   trim register.
2. Read P: send side 0 with N = 8 and read vtest in the last cycle of the hold.
3. Read N: send side 1 with N = 8 and read vtest in the same way. The pedestal at code 0 is
   p0 = P − N.
4. Write code +8 (trim[4] = 0, trim[3:0] = 8) and repeat the two reads to get p8.
5. Compute the step of one unit, s = (p8 − p0) / 8, and the code c = round(−p0 / s), clamped to −15
   to +15. A step far from 0.4 mV (outside 0.3 to 0.5 mV) points at a faulty part or test set-up.
6. Write c to the trim register: trim[4] = 1 when c is negative, and trim[3:0] is the magnitude of c.
7. Optionally read P and N once more and check that P − N lies within 0.8 mV.

A positive code steps side P, which raises P − N by about 0.4 mV per unit, so the range is about
±6 mV. The step is measured on each part rather than taken from this datasheet, so the code also
absorbs the part's own ratio of unit to sampling capacitance and the tester's vtrim level.
