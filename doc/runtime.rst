Run time
========

The whole-IP benches are slow because every time step evaluates the controller's 155 kit cells
(about 1,600 transistors) even while its clock is gated. With KLU, device evaluation is about 90 % of
the analysis time. The sfdr and trim benches use ``cabhold_normal``, where tie cells stand in for the
controller's normal-mode outputs, and run about seven times faster per simulated nanosecond.

CPU time per bench at ss_cold
-----------------------------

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
   * - stress (commit be57b3c)
     - normal mode (track, hold), co-simulated controller (read), controller alone
     - 1,500 + 800 + 1,600 + 600 ns
     - 84 + 30 + 179 + 230 s
   * - stress_core (commit 3cc595f)
     - core and clock generator
     - 330 ns
     - 21 s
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

Whole sign-off run
------------------

The first whole ``signoff run`` with the planted fault, on eight cores (``-j 8``) from .ci/run on a
clean clone of commit bb727c7, took 4,077 s (68 minutes) for its rows. It did not read the
controller's netlist for the rows that run at every corner, so testpath, startup and function at
ss_cold and ff_hot stopped at once with an error and are missing from that time. The fault stage then
reran the stress bench at every corner under the patch, and the run was stopped 70 minutes in, once
the configuration error was known, before the fault's verdict. From the CPU times above, the missing
benches add about 270 CPU minutes, so the rows of a whole run on eight cores take about 100 minutes
and the fault stage about 25 more, four times the 30-minute aim.

A second whole run on commit 6092cba, with that error fixed, was started on a clean clone and had not
finished when this page was written.
