Real-number model
=================

rtl/cabhold_model.sv is a SystemVerilog model of both sides of the track-and-hold. It runs long
records, sweeps and the controller's bench in a few seconds where the transistors take minutes, and
every parameter that it uses comes from block simulations of the top level at the same corner, with
the core as its extracted layout.

Equations
---------

Each side is integrated on a fixed 20 ps step. While clk and samp_en are high the held node tracks
its input through the source and the switch,

.. math::

   \frac{dv}{dt} = \frac{v_{in} - v}{(R_{source} + R_{on}(v))\,C_s}

and the update is exact for an input that is linear across the step. When clk falls the node keeps
tracking until the falling gate passes vin + VT, which the model takes as a delay after the falling
clock that depends on the input, :math:`t_{cut}(v_{in})`. The cut-off instant is found inside its
step by interpolation, so the step sets no timing. At the cut-off the held value becomes

.. math::

   v_{held} = v(t_{cut}) + e(v_{in}) + c \cdot s + n

where :math:`e` is the pedestal (charge injection and gate feedthrough) as a polynomial of fourth
order in the input, :math:`c \cdot s` the trim step (code times unit) on the side that trim[4]
chooses, and :math:`n` a sample of a seeded Gaussian sequence. The trim step is added at the
cut-off, about 3 ns before stp rises in the circuit, and every read comes after both. In hold the output follows the input
through the off switch by a feedthrough ratio, and the held value droops by the leakage current
over :math:`C_s`. The leakage is a table against held level and input (0.2, 0.6 and 1.0 V) at -40,
27 and 85 C. It is interpolated linearly in all three and clamped at the temperature ends.

Without ``+params=FILE`` the model is ideal: it holds exactly the input at the falling edge of
clk & samp_en, and vtest is the selected side's held value while buf_en is high (0 V otherwise). With
a file, every parameter below must be given once. A missing, unknown, repeated or unreadable name, or
an unreadable file, stops the run with ``$fatal``. ``+seed=N`` sets the noise seed (1 by default).

Parameters
----------

The file holds one ``name value`` pair a line, in SI units. Every name but the first two is given
for each side (``_p`` and ``_n``).

.. list-table::
   :header-rows: 1

   * - Name
     - Meaning
     - Block simulation
   * - ``rsource``
     - source resistance (ohm)
     - the benches' 50 ohm
   * - ``temperature``
     - operating temperature (C) for the leakage table
     - the corner's
   * - ``cs``
     - held-node capacitance in hold (F)
     - AC current of a bench source on the held node, clk low
   * - ``ron_0`` to ``ron_3``
     - on-resistance polynomial in vin - 0.6 V (ohm)
     - lag behind a 10 mV/ns ramp in mid-track at nine DC levels, less 50 ohm
   * - ``cut_0`` to ``cut_2``
     - cut-off delay after the falling clk pin (s)
     - ramps through the hold edge at five levels, against the DC held value
   * - ``pedestal_0`` to ``pedestal_4``
     - held error polynomial (V)
     - held minus input at nine DC levels, 20 ns after clk falls, droop added back
   * - ``feedthrough``
     - hold-mode input feedthrough ratio
     - a 0.38 V input step in hold, less the drift over the same time
   * - ``trim_step``
     - trim unit (V)
     - code +8 and -8 against code 0 at 0.6 V, less the other side's move
   * - ``noise``
     - kT/C noise, rms (V)
     - ``.noise`` in track, integrated from 1 Hz to 1 THz
   * - ``leak_t<T>_h<H>_i<I>``
     - current out of the held node in hold (A)
     - operating points with the held node forced, clk low, extrapolated to no simulator shunt

The tracking deck runs eight warm-up cycles, nine DC levels from 0.2 to 1.0 V on P with N at the
mirrored level, five edge ramps and two trim cycles. The pedestal fit is made with the other side at
its mirrored level, so it holds for a differential input at 0.6 V common mode.

The project's simulator options place 100 Gohm (``rshunt=1e11``) from every node to ground, and the
held node carries 33 capacitor and transistor terminals at its own level, so the shunt alone draws
330 pA at 1.0 V held. That is more than the devices leak at every corner. The operating points do
not converge with a shunt of 1e13 ohm or more, so the leakage deck runs every point at 1e11 and
5e10 ohm and extrapolates the current linearly to no shunt. A 1 V source on a node that only the
shunt loads is read at every point, and the bench fails unless it draws 1 V over the chosen shunt to
within 1 %, because an operating point found by source stepping leaves another 1e-12 S on every node. The
transistor benches, the droop row among them, keep the shunt (doc/notes/droop-shunt-share.md).

Noise
-----

ngspice has no periodic noise analysis and its devices are silent in transient, so the model's kT/C
noise is an estimate from ``.noise`` and the bench says so. The noise deck holds clk high, so the
switches track at DC, and switches the solver back to Sparse because KLU does not run ``.noise``.
The boosted gates float at DC, so a bench resistor from a source at 0.6 V + 0.8 VDD sets them. The
deck runs twice, with 10 Mohm and 100 Mohm, and the bench fails when the two integrated noises differ
by more than 2 % or when either is zero or not finite. At tt the two runs gave 62.14 and 62.19 uV
rms per side with gate overdrives of 0.70 and 0.56 V, so the resistor does not set the noise.

Benches
-------

``signoff sim signoff/cabhold.toml model --corner CORNER`` runs the three block simulations at the
corner, writes model.params (and model_quiet.params without noise) in the run's folder, compiles the
model with benches/model_record.sv in Icarus and runs four 128-sample coherent records at 20 MS/s with
a full-scale input (1.6 Vpp differential at 0.6 V common mode). SFDR is taken from the noise-free
records, as the transistor benches are noise-free in transient. SNDR is taken from the noisy ones and
is printed as ``sndr_with_estimated_noise_db``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Record
     - Row
   * - ``sfdr_db``
     - bin 63 (9.84375 MHz), no noise
     - sfdr_nyquist (stretch)
   * - ``main_sfdr_db``
     - bin 31 (4.84375 MHz), no noise
     - model_sfdr (the project's row)
   * - ``sndr_with_estimated_noise_db``, ``main_...``
     - the same records with kT/C noise
     - reported
   * - ``estimated_noise_uv``
     - differential noise from ``.noise``
     - reported

``signoff sim signoff/cabhold.toml agreement --corner tt`` runs the same block simulations and the
model at 4.84375 MHz, then the sfdr bench's own deck (benches/sfdr.sp) through the run's header and
netlist, and prints both SFDRs and ``delta_db``, their difference (row model_agreement).

Results
-------

The figures below come from ``signoff sim signoff/cabhold.toml model --corner CORNER`` and
``signoff sim signoff/cabhold.toml agreement --corner tt`` on commit 4ed3a89. The block simulations
use the core's extracted layout and the other blocks' schematics. The transistor SFDRs at ss_cold and
ff_hot are those of the sfdr row in the README, from the CI run on ffdfe25, whose circuits are the
same.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model SFDR, 4.84375 MHz
     - Transistor SFDR, 4.84375 MHz
     - Model SFDR, 9.84375 MHz
     - Model SNDR, 4.84375 MHz, estimated noise
     - Estimated differential noise
   * - tt
     - 86.33 dB (HD3)
     - 87.10 dB (HD3), agreement bench
     - 81.40 dB
     - 75.85 dB
     - 86.1 uV
   * - ss_cold
     - 71.47 dB (HD3)
     - 72.1 dB
     - 65.25 dB
     - 70.51 dB
     - 72.6 uV
   * - ff_hot
     - 65.65 dB (HD3)
     - 66.7 dB
     - 60.30 dB
     - 65.10 dB
     - 98.6 uV

The model bench was run again at each corner on commit 688686f, after its leakage table lost the
simulator's shunt, and gave the same SFDRs to within 0.001 dB, because the leakage enters the fit only
through the droop from the cut-off to the read. The table below gives the held-node leakage of that
run at 1.0 V held and 0.2 V input, where it is largest. Both sides agree to within 0.1 pA, and the
shunt adds 330 pA to every entry. doc/notes/droop-shunt-share.md has the whole table, with the shunt
and without it.

.. list-table::
   :header-rows: 1

   * - Corner
     - -40 C
     - 27 C
     - 85 C
   * - tt
     - 29.2 pA
     - 45.5 pA
     - 66.3 pA
   * - ss_cold
     - 7.1 pA
     - 10.6 pA
     - 15.8 pA
   * - ff_hot
     - 121.0 pA
     - 190.0 pA
     - 279.5 pA

The agreement bench gave ``delta_db`` = 0.77 dB at tt (model 86.333 dB, transistors 87.101 dB,
both set by HD3), against the specification's 3 dB. At every
corner the model lies within 1.1 dB of the transistors and below them, and the spur is HD3 in both.
The fitted on-resistance runs from 257 to 386 ohm at tt, from 330 to 632 ohm at ss_cold and from
246 to 318 ohm at ff_hot. The cut-off instant comes 0.1 ns later at 0.2 V than at 1.0 V at tt and
ss_cold, and 0.21 ns later at ff_hot, where the low side turns off on a slow gate slope
(doc/notes/fast-corner-linearity.md).

Long records
------------

``make model-plots`` on commit 365dd43, with all four blocks extracted, gave the following long
records with the tt parameters (in Verilator, which gave the same 128-sample SFDR as Icarus to within
1e-9 dB on this model):

.. list-table::
   :header-rows: 1

   * - Record
     - SFDR
     - HD2
     - HD3
     - SNDR, estimated noise
   * - 1,024 samples, bin 249 (4.86328 MHz)
     - 86.10 dB
     - -106.23 dBc
     - -86.10 dBc
     - 76.24 dB
   * - 4,096 samples, bin 993 (4.84863 MHz)
     - 86.11 dB
     - -106.25 dBc
     - -86.11 dBc
     - 75.82 dB

The static sweep of 1,025 DC levels across full scale gave a gain of 1.001025, an offset of
0.1419 mV and an INL of 0.032 LSB (1.5625 mV), worst at -0.8 V. SFDR against input frequency, run
with each corner's parameters (``make model-frequency``), is set by HD3 throughout and falls from
88.4 to 81.4 dB at tt, from 98.1 to 65.7 dB at ss_cold and from 72.1 to 60.5 dB at ff_hot between
0.156 and 9.84 MHz (doc/model_sfdr_frequency.png). At ff_hot it passes 62 dB up to about 8 MHz.

The droop sweep of ``make model-droop`` held one side at 1.0 V with its input at 0.2 V, and the
reverse, for 1 us at each temperature from -40 to 85 C in steps of 5 C, with the parameters of the
model runs on commit 365dd43 (doc/model_droop.png). The worse side drooped by 0.025 to 0.056 mV
with the tt parameters, 0.006 to 0.012 mV with ss_cold's and 0.114 to 0.262 mV with ff_hot's. These
are the devices alone. The droop row on the transistors gave 0.607 mV at ff_hot (CI run on ffdfe25),
of which 0.330 mV is the simulator's shunt and 0.277 mV the devices, against the model's 0.262 mV at
85 C. Before the shunt was taken out, the same sweep gave 0.575 mV there. The Verilator build of the record bench aborts
this long hold with "Missed a time slot", so the droop sweep runs in Icarus. A 1 us hold in
tests/model_check_tb.sv ran in Verilator without the abort when built by hand, which the tests do
not do.

Outside CI
----------

``make model-records`` runs the model's tt block simulations and then, on the model, a 1,024-sample
record at bin 249 (4.86328 MHz), a 4,096-sample record at bin 993 (4.84863 MHz), a static sweep of
1,025 DC levels across full scale and SFDR against input frequency (128 samples, bins 1 to 63).
``make model-droop`` gives droop over 1 us against temperature with each corner's parameters, held at
one full-scale extreme with the input at the other. ``make model-plots`` makes
doc/model_sfdr_frequency.png and doc/model_droop.png from those runs.
