Run time
========

A whole-IP run costs what its transistors cost at every time step. The controller's 155 kit cells
(about 1,600 transistors) used to be evaluated at each step even while its clock was gated, which made
about 85 % of a whole-IP run. The benches now use one of three top levels from spice/cabhold.spice,
all with the same analog blocks as transistors.

.. list-table::
   :header-rows: 1

   * - Top level
     - Controller
     - Benches
   * - ``cabhold``
     - kit cells as transistors
     - power, stress
   * - ``cabhold_cosim``
     - gate-level netlist in Icarus through d_cosim, kit buffers as transistors at every pin
     - function, testpath, startup, droop
   * - ``cabhold_normal``
     - tie cells holding the normal-mode outputs
     - sfdr, trim

``cabhold_cosim`` reads build/ctrl/cabhold_ctrl_cosim.vvp, which ``make all`` compiles from the
flow's final netlist (build/ctrl/cabhold_ctrl.v, a copy of the flow's 6_final.v), the kit's cell
Verilog and the wrapper rtl/cabhold_ctrl_cosim.sv. Its model
line names the file as ``$ROOT/build/ctrl/cabhold_ctrl_cosim.vvp``. signoff replaces ``$ROOT`` by
the project's root in a deck and in every file that the deck includes, also in the copy that a fault
runs in, and links the file into the run's folder because ngspice lowers the case of a path in
``sim_args``. A run whose image is missing fails with "there is no file". A command bench that includes spice/cabhold.spice itself gets no such replacement, so
it can use ``cabhold`` and ``cabhold_normal`` but not ``cabhold_cosim``.

Controller flow
---------------

``make ctrl`` runs the kit's OpenROAD flow on the controller with two cores (``NUM_CORES=2``), as
part of ``make all``, so .ci/run builds it. On a clean clone of commit c57452a with an empty HOME,
``make all`` took 63 s from start to exit (65 s of user and 13 s of system CPU time), nearly all of
it in the flow. The flow's own steps took 27 s, most of it detailed routing (17 s), and the rest is
the start of each step. The result is 189 cells on a die of 129.8 by 129.8 um, with 27 flops, five
clock buffers and one dummy load in the clock tree. Repeated runs, in a clean clone too, gave the
same database at every step from synthesis on. The bench ctrl_flow then takes about 1.3 s.

The flow's netlist has 189 cells against the 155 that Yosys alone mapped, which costs a little where
the controller runs as transistors. On commit 1b18ec7, with two runs at a time, power took 382 s of
CPU time at tt (366 s before) and the stress decks at ss_cold took 83, 31, 165 and 234 s (controller
run 200 to 212 s before). The co-simulated benches hardly changed: function took 104 s, testpath
279 s and startup 185 s at tt.

CPU time per bench
------------------

Each figure is one ``signoff sim signoff/cabhold.toml BENCH --corner CORNER`` run with the benches
as they stand (trim with ``--samples 2``), timed by ``/usr/bin/time -v`` around the whole command, so
it includes signoff's own set-up of a second or less. Up to eight runs of three workers shared the machine's eight
cores. The first cut's time at ss_cold is given beside it. A trim run is one mismatch seed: at a
corner other than tt it finds the code in one typical process (codes 0 and +8) and measures the corner
in a second (codes 0, +8 and the code where it differs).

.. list-table::
   :header-rows: 1

   * - Bench
     - Top level
     - Simulated time
     - Corner
     - CPU time
     - Wall time
     - First cut at ss_cold
   * - function
     - cosim
     - 905 ns
     - ss_cold
     - 98 s
     - 98 s
     - 1,045 s
   * - testpath
     - cosim
     - 2,940 ns
     - ss_cold
     - 269 s
     - 272 s
     - about 3,100 s
   * - startup
     - cosim
     - 2,005 ns
     - ss_cold
     - 161 s
     - 162 s
     - about 1,800 s
   * - droop
     - cosim
     - 2,010 ns
     - ff_hot
     - 139 s
     - 140 s
     - 2,069 s of wall time
   * - power
     - transistors
     - 605 ns
     - tt
     - 366 s
     - 366 s
     - 1,351 s of wall time
   * - trim, two seeds and one plain run
     - normal mode
     - 4 x 200 ns (2 x 200 ns at tt)
     - ss_cold
     - 164 s
     - 164 s, about 55 s a run
     - 943 s of wall time a seed
   * - trim, two seeds and one plain run
     - normal mode
     - 2 x 200 ns
     - tt
     - 81 s
     - 81 s, 27 s a run
     -

At the other corners function took 102 s of wall time at tt and 92 s at ff_hot, testpath 267 s and
248 s, and startup 176 s and 169 s, so ss_cold is not always the slowest.

The trim rows run ten seeds and one plain run at each corner. With ``-j 3`` these took 638 s of CPU
time at ss_cold, 627 s at ff_hot and 345 s at tt. A run lasted 55 to 95 s at ss_cold and ff_hot, the
longest being a seed whose code is not 0, which measures three codes at the corner.

Figures
-------

The faster benches give the same figures as the first cut. Every figure comes from the schematic,
the new ones from the runs timed above (decks of 84da870, power of 7468a4e, trim of 8b4beaa, all on
the core of 48a76e2), the first cut's from the README's runs with the controller as transistors.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - First cut
     - Now
   * - function ``error_lsb``
     - tt, ss_cold, ff_hot
     - 0.64, 0.48, 3.49 LSB
     - 0.632, 0.471, 3.479 LSB
   * - testpath ``agreement_mv``
     - tt, ss_cold, ff_hot
     - 0.073 mV at tt
     - 0.072, 0.080, 0.056 mV
   * - startup ``cycles``
     - tt, ss_cold, ff_hot
     - 1, 1, 1
     - 1, 1, 1
   * - droop ``droop_mv``
     - ff_hot
     - 0.60 mV
     - 0.605 mV
   * - power ``power_uw``
     - tt
     - 21.7 uW
     - 21.73 uW
   * - trim ``residual_mv``, worst of ten seeds
     - tt, ss_cold, ff_hot
     - 0.213 mV worst, at ff_hot
     - 0.177, 0.156, 0.213 mV
   * - trim ``pretrim_mv``, worst of ten seeds
     - tt, ss_cold, ff_hot
     - 0.367 mV worst
     - 0.303, 0.248, 0.367 mV
   * - trim ``step_mv``, plain run
     - tt, ss_cold, ff_hot
     - 0.403 to 0.408 mV
     - 0.405, 0.403, 0.408 mV

Sum
---

From the runs above, one run of each row at its corners costs about 3,700 s of CPU time for function,
testpath, startup, droop, power and trim together (trim 1,610 s of it). Taking the first cut's
ss_cold times below for every corner gives about 52,000 s for the same rows, most of it trim. The sfdr
bench (about 1,085 s a corner, unchanged) and stress are not part of that sum.

The stress bench runs four decks in series: the normal-mode track and hold runs, the test read with
the co-simulated controller, and the controller alone as transistors. At ss_cold on commit be57b3c
they took 84, 30, 179 and 230 s of CPU time, and stress_core (core and clock generator alone, the
fault's bench) took 21 s on commit 3cc595f.

Whole CI run
------------

.ci/run on a clean clone of commit 46a1306, with shared/ beside it, an empty HOME and ``CI=true``,
took 1,234 s (21 minutes) from start to exit on eight cores, while a ``make crossings`` run with two
ngspice runs at a time shared the machine. Of that, ``signoff run -j 8`` spent 1,211 s on the rows
and 20 s on the planted fault (stress_core at each corner), and ``make test`` under a second. The
stress decks in that run took 71 to 81 s (track), 28 to 29 s (hold), 150 to 167 s (read) and 205 to
211 s (controller) of CPU time at each corner. sfdr (1,085 s at ss_cold on the first cut, its
stimulus unchanged) is the one run over ten minutes and sets the length of the whole run. The run before it, on commit 588afcf, took
1,276 s.

The last .ci/run, on a clean clone of commit afce6e1 with nothing else running, took 999 s
(17 minutes): 977 s for the rows and 19 s for the fault, with the same figures as on 46a1306.

With the core drawn, every row simulates its extracted netlist. .ci/run on a clean clone of commit
ff6ff0e took 1,054 s (18 minutes) on eight cores, while two short trim runs of the pedestal-drift
record shared the machine for part of it. ``signoff run -j 8`` spent 1,004 s on the rows of
signoff/cabhold.toml and 23 s on the fault unguarded_discharge, and signoff/cabhold_core.toml took
about 20 s (DRC 5 s, LVS 1 s, the core bench 8 s, the layout fault 4 s). The stress decks took
74 to 89 s (track), 29 to 34 s (hold), 154 to 165 s (read) and 200 to 212 s (controller) of CPU time
at each corner, and stress_core 20 s. The run before it, on commit ab1f924 with the same benches,
took 975 s.

The last .ci/run, on a clean clone of commit c3b13fe with nothing else running, took 993 s
(17 minutes), with every row figure equal to the run on ff6ff0e.

The last .ci/run, on a clean clone of commit ffdfe25 with nothing else running, took 976 s
(16 minutes): 922 s for the rows of signoff/cabhold.toml and 26 s for its fault, with every row
figure equal to the run on ff6ff0e except stress_discharge (1.2557 V at ss_cold against 1.2551 V),
whose core-level bench now takes its wire loads from the top level's block, which also loads samp_en.

With the model, the agreement bench, the controller's flow and its logic benches, .ci/run on a clean
clone of commit 0c3910c took 2,137 s (36 minutes) on eight cores, while two other ngspice runs
shared the machine for most of it. ``make all`` with the flow took about a minute, ``signoff run
-j 8`` spent 1,676 s on the rows of signoff/cabhold.toml and 316 s on its three faults (the model
fault rebuilds the layout and reruns the model bench at each corner, and the logic fault reruns the
flow), and ``make test`` took 53 s. The run folders' file times add up to about 11,050 s of wall
time over the benches: trim 2,460 s, stress 2,110 s (about 700 s a corner), sfdr 1,730 s, testpath
1,350 s, startup 880 s, agreement 680 s, model 600 s, power 550 s and function 390 s. Every row
figure of the earlier run on ffdfe25 came out equal, except stress, whose controller is now the
flow's netlist.

The last .ci/run, on a clean clone of commit b318b32 with nothing else running, took 1,851 s
(31 minutes): 1,358 s for the rows of signoff/cabhold.toml, 331 s for its three faults and 54 s for
``make test``. Every row figure equalled the run on 0c3910c to the printed digits, except the model's
(model_agreement 0.7682 dB against 0.7681 dB, model_sfdr at tt 86.3331 dB against 86.3333 dB), whose
leakage table is now extrapolated to no shunt.

The last .ci/run, on a clean clone of commit 18a30ab with nothing else running, took 1,778 s
(30 minutes): 1,325 s for the rows of signoff/cabhold.toml, 306 s for its three faults and 48 s for
``make test``. The controller was now repaired against the kit's Liberty, which moved stress to
1.6671 V at ss_cold and 1.5289 V at ff_hot, power to 31.294 uW, and the controller's slack to
18.685 ns (setup) and 0.0979 ns (hold). Every other row figure equalled the run on b318b32.

The last .ci/run, on a clean clone of commit 49d6a32 with nothing else running, took 1,794 s
(30 minutes): 1,334 s for the rows of signoff/cabhold.toml, 318 s for its three faults and 50 s for
``make test``, with every row figure equal to the run on 18a30ab.

Drawn blocks
------------

With the clock generator, the test mux and the test buffer drawn, every row simulates all four analog
blocks extracted, which holds about 1,200 coupling capacitors more than the schematics did. The
first .ci/run on them (a clean clone of commit 7f39b6d, with scratch runs sharing the machine) took
2,809 s and 232 minutes of CPU time, over the 45 minutes and 200 CPU-minutes that the project allows,
and exited with an error, because the stress bench stopped on a dummy transistor of the test buffer
with one net at every terminal and the doubler fault's build did not redraw the clock generator. Two
benches were then made cheaper without changing what they measure:

- The long transient decks (sfdr, testpath, startup, droop, function, power, the trim runs and the
  model's tracking run) let ngspice take steps of up to 1 ns through their flat phases, in place of
  the 100 ps ceiling that their 100 ps print step set. Every edge is still resolved by the error
  control. On the sfdr deck at tt this took 651 s of CPU time down to 496 s, and the SFDR moved from
  86.892 to 86.903 dB. The stress decks keep the 100 ps ceiling, because they read peaks.
- A mismatch sample of the trim bench no longer simulates the probe code at the corner, since the
  unit step is judged on the run without mismatch. A seed with code 0 now runs one code at the corner
  instead of two or three.

The last .ci/run, on a clean clone of commit 365dd43 with nothing else running, took 1,995 s
(33 minutes) on eight cores and 10,327 s (172 minutes) of user and system CPU time, measured by
``/usr/bin/time -v`` around it. ``signoff run -j 8`` spent 1,386 s on the rows of
signoff/cabhold.toml and 334 s on its three faults, the four block configurations about 62 s (the
clock generator, most of it its bench at three corners) and 9 to 10 s each (core, test buffer, test
mux) by their run folders' file times, and ``make test`` 64 s. The run folders' file times add up
to about 9,100 s over the benches: stress 2,370 s, sfdr 1,710 s, trim 1,690 s, testpath 880 s,
agreement 540 s, startup 530 s, model 410 s, function 410 s, power 300 s and droop 160 s. The
stress bench's five decks took 125 s (track), 49 s (hold), 224 s (read), 275 s (controller) and
17 s (inputs at the rails) of CPU time at tt. A machine with two cores would need about 90 minutes
for the same run, inside CI's limit of 120 minutes.

The last .ci/run, on a clean clone of commit b2bea25 with nothing else running, took 2,101 s
(35 minutes) and 10,651 s (178 minutes) of CPU time: 1,506 s for the rows of signoff/cabhold.toml,
323 s for its three faults and 69 s for ``make test``, with every row figure equal to the run on
365dd43.

The last .ci/run, on a clean clone of commit 19b04f4 (a trim sample whose code equals the probe code
now measures that code at the corner, and the test buffer's dummy straps come from one procedure with
an unchanged GDS), took 2,047 s (34 minutes) and 10,174 s (170 minutes) of CPU time: 1,453 s for the
rows of signoff/cabhold.toml, 310 s for its three faults and 72 s for ``make test``, with every row
figure equal to the run on 365dd43.

The bench stress_pause simulates 40 ms, two pauses of 20 ms with three clock cycles after each, and
lets ngspice take steps of up to 10 us through the pauses. Every clock corner is a breakpoint, so the
edges after a pause start from short steps, and scratch runs with a 1 us ceiling at tt and ss_cold
gave the same peaks within 0.2 mV. On the extracted blocks it took 76 s of CPU time at tt, 75 s at
ss_cold and 69 s at ff_hot (``signoff sim``, three runs sharing the machine).

The last .ci/run, on a clean clone of commit 92cedf5 (the doubler diodes and stress_pause) with
nothing else running, took 3,326 s (55 minutes) and 16,847 s (281 minutes) of CPU time: 2,354 s for
the rows of signoff/cabhold.toml, 604 s for its three faults, about 4 minutes for the four block
configurations and 81 s for ``make test``. It ran on a slower machine than the runs above. There the
stress_rails deck of commit 71608cc, the one before the change, takes 32 s of CPU time at tt alone,
against 17 s in the run on 365dd43, and the run folders' times of the benches are 1.4 to 2.0 times
those of that run. Side by side on the same machine, the function bench at tt took 202 s (71608cc)
and 210 s (92cedf5) of CPU time, and 217 s and 207 s in a second pair, and stress_core at tt 43.5 s
and 41.2 s, so the change itself costs only the new bench, whose three corners took 82, 80 and
85 s of CPU time in the run. On this machine the run is over the 45 minutes and 200 CPU-minutes that
the project allows, and a two-core machine of the same speed would need about 140 minutes, past CI's
limit of 120 minutes. No bench was shortened for it. Every row figure met in the run on 365dd43 is
met again, and the figures in the README and the datasheet are this run's.

The last .ci/run, on a clean clone of commit de1dff3 (documents only since 92cedf5), took 3,163 s
(53 minutes) of wall time and 16,637 s (277 minutes) of user and system CPU time on the same slow
machine with nothing else running: 2,276 s for the rows of signoff/cabhold.toml, 540 s for its
three faults and 79 s for ``make test``, with every row figure equal to the run on 92cedf5. It too
is over the 45 minutes and 200 CPU-minutes that the project allows, for the reason above.

The bench stress_edge simulates 950 ns, the supply ramp and 14 input steps at the hold edge. In the
run below it took 136 s of CPU time at tt, 155 s at ss_cold and 135 s at ff_hot.

The last .ci/run, on a clean clone of commit 6b9cbb0 (the discharge started with trkb, gndp from
t2, MB at 2 um and the bench stress_edge) with nothing else running on the same slow machine, took
3,180 s (53 minutes) of wall time and 17,304 s (288 minutes) of user and system CPU time: 2,289 s for
the rows of signoff/cabhold.toml, 527 s for its three faults and 71 s for ``make test``. The new bench
adds about 7 CPU-minutes, and the run is over the 45 minutes and 200 CPU-minutes that the project
allows, for the reason above. Every row met in the run on 92cedf5 is met again, and the figures in
the README and the datasheet are this run's.

The last .ci/run, on a clean clone of commit 5bec688 (documents only since 6b9cbb0), took 3,213 s
(54 minutes) of wall time and 16,682 s (278 minutes) of user and system CPU time on the same machine
with nothing else running: 2,330 s for the rows of signoff/cabhold.toml, 530 s for its three faults
and 81 s for ``make test``, with every row figure equal to the run on 6b9cbb0. It too is over the
45 minutes and 200 CPU-minutes that the project allows.

The last .ci/run, on a clean clone of commit ae0e623 (documents and a schematic comment since
5bec688, with the netlist unchanged), took 3,340 s (56 minutes) of wall time and 17,406 s
(290 minutes) of user and system CPU time on the same machine with nothing else running, with every
row figure equal to the run on 5bec688. It too is over the 45 minutes and 200 CPU-minutes that the
project allows.

The bench stress_powerup simulates a supply ramp of 100 us or 1 ms, 1 ms with clk standing low and
three clock cycles, with steps of up to a hundredth of the ramp. Its row runs it on six mismatch
samples with both ramps at each corner, 36 runs, whose CPU time is given with each .ci/run below. A
scratch run with a ceiling of a thousandth of the ramp gave the same peaks to 0.1 mV (ff_hot,
sample 5, 1 ms ramp, before and after the change of the latch diode MLH).

The .ci/run on a clean clone of commit 1c19539 (the latch diode MLH and the bench stress_powerup)
exited 0 in 1,890 s and 9,684 s of CPU time, but ran the row's samples at tt alone, because the row
named no corners, and 4dde681 added them. Every other row figure of that run equals the run below. The
last .ci/run, on a clean clone of commit 4dde681 with nothing else running, took 1,833 s
(31 minutes) of wall time and 9,989 s (166 minutes) of user and system CPU time: 1,270 s for the rows
of signoff/cabhold.toml, 334 s for its three faults, about 2 minutes for the four block
configurations and 46 s for ``make test``. Its stress_rails deck took 20 s of CPU time at tt, against
32 s on the slower machine of the runs on 92cedf5 to ae0e623, so it ran on a faster machine again,
and the run is inside the 45 minutes and 200 CPU-minutes that the project allows. The 36 runs of
stress_powerup took 548 s of CPU time in ngspice. The figures in the README and the datasheet are
this run's.

The last .ci/run, on a clean clone of commit b3a40c9 (documents and the two curves redrawn since
4dde681), took 2,171 s (36 minutes) of wall time and 12,387 s (206 minutes) of user and system CPU
time with nothing else running: 1,586 s for the rows of signoff/cabhold.toml, 336 s for its three
faults and 58 s for ``make test``, with every row figure equal to the run on 4dde681. The rows took
a quarter longer than in that run, while single decks took 7 to 10 % more CPU time (stress_rails 22 s
at tt against 20 s, stress_powerup 588 s against 548 s). The run is 6 CPU-minutes over the
200 CPU-minutes that the project allows, and inside its 45 minutes.

The last .ci/run, on a clean clone of commit a1ecb6e (a renamed variable in the core script, with
the GDS unchanged, and documents since b3a40c9), took 1,796 s (30 minutes) of wall time and
10,169 s (169 minutes) of user and system CPU time with nothing else running: 1,270 s for the rows of
signoff/cabhold.toml, 299 s for its three faults and 47 s for ``make test``, with every row figure
equal to the run on 4dde681. The 36 runs of stress_powerup took 519 s of CPU time in ngspice. It is
inside the 45 minutes and 200 CPU-minutes that the project allows.

The bench stress_edge_sweep simulates 2,650 ns, the supply ramp and 48 input steps at the hold edge,
and its row runs it at one corner, ss with 85 C.

The last .ci/run, on a clean clone of commit e7f25ef (MLH drawn after MG and the bench
stress_edge_sweep), took 1,943 s (32 minutes) of wall time and 10,835 s (181 minutes) of user and
system CPU time with nothing else running: 1,318 s for the rows of signoff/cabhold.toml, 353 s for
its three faults and 56 s for ``make test``. The new bench took 235 s of CPU time in ngspice, and the
36 runs of stress_powerup 549 s. It is inside the 45 minutes and 200 CPU-minutes that the project
allows. The figures in the README and the datasheet are this run's.

The last .ci/run, on a clean clone of commit d49404c (documents and the two curves redrawn since
e7f25ef), took 2,128 s (35 minutes) of wall time and 11,855 s (198 minutes) of user and system CPU
time with nothing else running: 1,544 s for the rows of signoff/cabhold.toml, 333 s for its three
faults and 51 s for ``make test``, with every row figure equal to the run on e7f25ef. Single decks
took about a quarter more CPU time than in that run (stress_edge_sweep 308 s against 235 s,
stress_powerup 704 s against 549 s), so the machine was slower, and the run is 2 CPU-minutes inside
the 200 CPU-minutes that the project allows, and inside its 45 minutes.

The last .ci/run, on a clean clone of commit b650aaa (documents only since d49404c), took 2,116 s
(35 minutes) of wall time and 11,442 s (191 minutes) of user and system CPU time with nothing else
running, with every row figure equal to the run on e7f25ef. It is inside the 45 minutes and
200 CPU-minutes that the project allows.

The last .ci/run, on a clean clone of commit b82dbae (that record only), took 2,353 s (39 minutes)
of wall time and 13,525 s (225 minutes) of user and system CPU time with nothing else running, with
every row figure equal to the run on e7f25ef. Its single decks took about as long as in the run on
d49404c (stress_edge_sweep 284 s, stress_powerup 659 s), yet the whole run took 28 CPU-minutes more,
so four runs of the same netlists took 181 to 225 CPU-minutes on this machine. This one is
25 CPU-minutes over the 200 CPU-minutes that the project allows, and inside its 45 minutes. No bench
was shortened for it; stress_edge_sweep costs 4 to 5 CPU-minutes of it.

Each bench's ``minutes`` in signoff/cabhold.toml is about three times its wall time at its slowest
corner, since a run that times out fails.

Model benches
-------------

The model bench runs three block simulations of the normal-mode top level (a 1,200 ns tracking run,
27 operating points with an AC point for the leakage, and two ``.noise`` runs) and then four
128-sample records of the model in Icarus. ``/usr/bin/time -v`` around ``signoff sim
signoff/cabhold.toml model --corner CORNER`` on commit 4ed3a89 gave 147 s of CPU time at tt, 153 s
at ss_cold and 144 s at ff_hot, with three such runs sharing the machine. On the four-warm-up deck
before it, the run folder's file times at ss_cold gave 73 s for the tracking run, 17 s for the
leakage and noise decks and about 11 s for each model record. The agreement bench adds the sfdr
bench's own transistor deck at tt and took 569 s of CPU time (9.5 minutes of wall time) on
commit 4ed3a89. Each bench's ``minutes`` is about three
times its wall time.

First cut
---------


Each figure is the CPU time of one ``signoff sim signoff/cabhold.toml BENCH --corner ss_cold`` run of
the first cut, taken from the ngspice processes while eight to sixteen runs shared the machine's eight
cores, so a run on a quiet machine takes somewhat less. The function, sfdr and testpath runs used
commit 7ebc60c, startup and trim used 2205860, and stress used 48a76e2.

.. list-table::
   :header-rows: 1

   * - Bench
     - Top level
     - Simulated time
     - CPU time at ss_cold
   * - function
     - whole IP
     - 905 ns
     - 1,045 s
   * - sfdr
     - normal mode
     - 6,630 ns
     - 1,085 s
   * - stress (first cut, commit 48a76e2)
     - normal mode (two runs) and whole IP (test read)
     - 1,500 + 800 + 1,100 ns
     - about 1,600 s
   * - trim, two mismatch samples side by side
     - normal mode
     - 5 x 750 ns each
     - 943 s of wall time (CPU time not logged)
   * - testpath
     - whole IP
     - 2,940 ns
     - about 3,100 s
   * - startup
     - whole IP
     - 2,005 ns
     - about 1,800 s
   * - stability
     - buffer and mux, AC
     - none
     - under 10 s

droop and power run at ff_hot and tt only. The droop run took 2,069 s of wall time at ff_hot and the
power run 1,351 s at tt, each sharing the machine with seven other runs.

The first whole ``signoff run``, on commit bb727c7 with the controller as transistors everywhere,
took 4,077 s for the rows it could run and was stopped in its fault stage. The same rows at the first
cut's CPU times come to about 100 minutes on eight cores, and the fault stage to about 25 more.
