Design review
=============

The plan was reviewed before any circuit existed, by reviewers who had no part in it and who worked
concrete cases through it. A second round of cases came later from a reading of the plan and the
specification. Each finding below states the failing case, how serious it was, the fix taken into the
design and the bench or recorded run that covers it. No limit of the specification was eased.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the top-plate PMOS gated by vin in track, its VSG at the start of track is VDD - vin
       (0.08 V at ss_cold with vin = 1.0 V), so the switch never closes at high input.
     - blocks function, sfdr, startup
     - The PMOS gate is tied to the boost capacitor's bottom plate in track, which starts each track
       at 0 V.
     - function at every corner, levels from 0.2 to 1.0 V per side, prints ``gate_rise_ns``
       (trk rising to G at vin + 0.85 VDD, at vin = 1.0 V).
   * - R2
     - If the top-plate PMOS still conducts while the gate is discharged, the boost capacitor is
       drained from vin through its bottom plate while the switch is closed, and the held node dips by
       up to 90 mV through the 50 ohm source.
     - blocks sfdr, stress
     - A floating latch, supplied by the boost capacitor itself and flipped through small MIM caps by
       trk and trkb, drives the PMOS gate and the bottom-plate switch. On the first hold step it turns
       the PMOS off and opens the bottom-plate switch before dis starts the discharge, so the gate falls
       alone and no charge is drawn from the source.
     - sfdr at tt prints ``edge_disturbance_mv``: the change of holdp minus vin between trk falling
       and the switch's cut-off, at the input peak.
   * - R3
     - The discharge cascode conducts only once the node below it is under VDD - VT, so a hard
       pull-down puts 1.40 to 1.54 V across it at turn-on (vin = 1.0 V, k = 0.9, 1.32 V).
     - blocks stress
     - The cascode is 0.3 um long (lower threshold than 0.13 um in this kit) and 20 um wide, and the
       pull-down below it is limited to about 50 uA, so that node stays near 0.9 V while the gate falls
       at about 1.3 V/ns. A strong pull-down switched by dbl finishes the discharge.
     - stress at every corner at 1.32 V, prints ``max_v``, ``mk_vds_max`` and the worst device,
       terminal pair and time in its log.
   * - R4
     - The charge device sees (2 - k) VDD = 1.45 V at every hold start if the doubler reaches 2 VDD,
       and about 2.3 V if the doubler kicks before the bottom plate is grounded.
     - blocks stress
     - The doubler's caps are MIM like the boost capacitor, with eta near 0.5 against k near 0.88, and
       dbl rises after gndp, so the charge device sees at most about 1.0 V in normal operation.
     - stress prints ``mc_vgs_max`` at every 1.32 V corner.
   * - R5
     - The gate's fall after cut-off couples through the switch's drain overlap onto the held node in
       proportion to vin, a differential gain error of -0.3 to -0.8 %.
     - blocks function_tt
     - A cross-coupled cap_cmim from each side's gate to the opposite held node cancels the
       differential feedthrough. The first cut also needed a faster gate pull-down, because the
       switch was still on when the bench moved the input 2 ns into the hold
       (doc/notes/function-late-cutoff.md).
     - function prints the raw error of each level (``error_level0`` to ``error_level5``) and the
       fitted ``gain``.
   * - R6
     - A switch sized for 60 ohm at ss_cold leaks 1.7 to 2.6 nA at ff_hot, 1.6 to 2.4 mV of droop in
       1 us.
     - risks droop
     - The switch is sized from the droop budget (about 10 um).
     - droop at ff_hot prints each side (``droop_p_mv``, ``droop_n_mv``) and the larger.
   * - R7
     - A trim driver supplied from vtrim has no PMOS gate drive (VSG = 0.2 V), so the array barely
       moves and no row notices. The 1.14 um MIM square also breaks MIM.f.
     - risks pedestal_trimmed
     - NMOS-only drivers (to vtrim with the gate at VDD, and to ground), units of 1.15 um squares
       (2.17 fF).
     - trim prints ``step_mv`` at every corner and seed, held by the project's row ``trim_step``
       (0.3 to 0.5 mV).
   * - R8
     - A pedestal of 2 mV at tt, trimmed there, leaves about 0.9 mV at ff_hot because the pedestal
       scales with the corner while the trim step is a fixed MIM ratio.
     - risks pedestal_trimmed
     - Pre-trim budget of 0.6 mV at tt from symmetric layout and coupling; the code comes from a step
       measured at two codes.
     - trim at every corner and seed prints ``pretrim_mv``. The run with a planted 2 mV asymmetry
       belongs to the corner work and has not been run.
   * - R9
     - The controller as kit cells is most of every whole-IP run; the plan's benches add up to about
       1,900 cycles and CI would pass 120 minutes.
     - costs schedule, blocks CI
     - The controller's clock is gated in normal mode; sfdr and trim replace it by tie cells
       (``cabhold_normal``); function, testpath, startup and droop run its gate-level netlist in
       Icarus through d_cosim (``cabhold_cosim``); trim runs last four cycles and power eight; every
       bench states its cycle count.
     - doc/runtime.rst records each bench's CPU time on the first cut and with the co-simulated
       controller, and one whole ``signoff run`` of the first cut on eight cores, with the commits
       they were measured on.
   * - R10
     - Five distortion mechanisms at -72 dBc each all land on one bin after differential cancellation
       and sum to -58 dBc.
     - risks sfdr
     - Each mechanism's HD3 at most -80 dBc; HD2 bounded by matching.
     - sfdr prints ``hd2_dbc`` and ``hd3_dbc`` at every corner.
   * - R11
     - The start-up count began at the ramp, measured validity against the ideal input and left rst_n
       undriven, so the controller could power up in a hold for 263 cycles.
     - blocks startup
     - rst_n is held low until VDD is within 1 %, cycles count falling edges from the release,
       validity is against the run's own settled value, and test_en low forces samp_en high at the
       next falling edge.
     - startup at every corner prints ``cycles``. The recorded run with rst_n never asserted is in
       doc/notes/startup-without-reset.md (tt, outside CI).

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A full-scale input step during a hold puts k VDD plus the switch's VDS (about 1.6 V) from gate
       to held node at the next track edge, and the stress bench applied no such step.
     - risks stress
     - The stress bench steps the input full scale in both directions during holds; the switch's
       gate-to-held-node voltage is part of the stress constraints.
     - stress prints ``ms_vgs_max`` (gate to held node), held by the project's row
       ``stress_switch``: at most 1.245 V, at ss_cold, in the sign-off run on bb727c7. The gate rises
       in about 1 ns (top-plate PMOS 1.5 um), so the held node follows it.
   * - C2
     - Leaving test mode during a hold: with the controller's clock gated while test_en is low, the
       edge that should release the hold never reaches the flops.
     - blocks testpath in production use
     - The clock gate stays enabled while test_en is high or any controller state is not at its reset
       value; with test_en low the next falling edge clears every state.
     - ctrl_bench drops test_en during a hold (in either clock phase) and during an acquisition, on
       the RTL in Verilator and on the gate-level netlist in Icarus, and then runs a read; also the
       controller's transistor-level smoke bench (``exit_ok``).
   * - C3
     - Turning the top-plate PMOS off before the gate is discharged leaves the top plate near 2.2 V
       while the gate falls to 0 V, about 2.2 V across the PMOS.
     - blocks stress
     - The bottom plate is grounded (gndp) about 1 ns after dis, once the switch has cut off for every
       input but before the gate has fallen 1.35 V, so the top plate drops to about k VDD while the
       gate is still above 0.8 V. The bottom-plate switch is already open, so grounding cannot reach
       vin. The window is a slope times a delay, both set by NMOS current, so it tracks over corners.
     - stress prints ``mp_vds_max``, held by the project's row ``stress_top_plate``. The peak moved
       with the narrower switch's faster gate fall, and gndp now comes from an earlier tap
       (doc/notes/top-plate-pmos-hold-edge.md); the figure is in the README's table.
   * - C4
     - A clock that starts after the supply leaves the boost capacitor partly charged, and the first
       doubler kicks put 1.4 to 1.8 V on the charge device.
     - risks stress
     - Two diode-connected 0.3 um NMOS in series from the doubler node to the top plate bound the
       charge device's VGS while the boost capacitor is still empty. The stress bench ramps the supply
       with the clock parked high and, in a second run, parked low.
     - stress prints ``mc_vgs_max`` over both runs, held by the project's row ``stress_charge``
       (at most 1.30 V, at ss_cold, in the sign-off run on bb727c7). The 2.07 V that the stress row
       once found on MC came from the DC start of the test-read run; every stress run now starts from
       a supply ramp (doc/notes/stress-dc-start.md).

Third round
-----------

Held on the first cut once it had run as a whole: its netlists, benches, notes and sign-off runs were
read, function was rerun at tt and ff_hot, and the revised bench plan was read against the
specification with its cases worked by hand.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - CI took 6,564 s of its 7,200 s limit. Every whole-IP run evaluated the controller's 1,600
       transistors at each time step although its clock was gated, and the stress fault reran the
       1,600 s stress bench at each corner.
     - blocks CI
     - The controller runs in Icarus through d_cosim behind kit buffers where it only acts
       (function, testpath, startup, droop); power and a short controller run of the stress bench
       keep it as transistors; trim runs last four cycles and power eight; the stress fault is aimed
       at a short core-level bench.
     - doc/runtime.rst: each bench's CPU time and the whole CI run, with their commits.
   * - D2
     - stress gave 2.07 V at ss_cold from five causes: the charge device after a start with the boost
       cap empty, the floating latch as gndp grounds the bottom plate, the slow clkgen stages, two
       controller cells and the top-plate PMOS.
     - blocks stress
     - Every stress run starts from a supply ramp from 0 V, which removed the charge device's case
       (a false start). The latch case is fixed by a slower bottom-plate ground and wider latch
       pull-downs, the clkgen case by minimum-length delay drivers with MIM loads, and the top-plate
       case by an earlier gndp. The hold gate's series node is tied to h while samp_en is low, the
       discharge pull-down MD is 0.3/0.6 um (same current, a quarter of the gate that kicked node
       x), and the select, samp_en and dblb edges are damped by wire loads and MIM caps. The
       controller cells' case is real in the kit's models (a series node of every stacked gate
       floats past the rail on an input edge): three syntheses with restricted cell sets gave
       1.703, 1.717 and 1.669 V against 1.824 V, and the OpenROAD flow's netlist 1.667 V, so
       stress stays open on the controller alone (doc/notes/ for each cause).
     - stress and its project rows at every corner; the fault ``early_doubler`` on the project's
       row ``stress_core_top_plate`` (core and clkgen alone, four holds at 1.32 V), see E5.
   * - D3
     - The function errors were odd-order and grew with device speed (3.49 LSB at ff_hot), and sfdr
       missed at ff_hot (59.2 dB): the low-vin side turned off on a slower gate slope, after gndp, so
       the share of channel charge left on Cs depended on vin.
     - blocks function, sfdr
     - One-suspect runs at ff_hot separated it (doc/notes/fast-corner-linearity.md). The switch is
       3.4 um wide with a 17.9 um boost cap, so its channel charge is a third and k is unchanged; the
       cross-coupled caps scale with it.
     - function and sfdr at every corner.
   * - D4
     - The leaf schematics were grids of devices joined by labels, from two Python writers.
     - style of the field
     - The switch, test buffer, test mux and core sheet are drawn with wires; one sheet writer types
       the trim array and the clock generator.
     - doc/cabhold_bootsw.png; netlists equal device for device to those of the writers.
   * - D5
     - R8's planted-asymmetry run and the crossings had not been run, and the README took its figures
       from several commits.
     - risks pedestal_trimmed
     - Both run outside CI and recorded; the README's table comes from one whole CI run.
     - doc/crossings.rst, doc/notes/pedestal-drift-asymmetry.md, README.
   * - V1
     - With the controller co-simulated the rows still added up to about 30,300 CPU-s, because trim
       repeated each seed's typical search at every corner over 15 cycles a code.
     - costs schedule
     - Trim runs of four cycles, read at the fourth hold after a recorded settling run at each corner
       (doc/notes/trim-settling.md); power over eight cycles.
     - doc/runtime.rst: the summed CPU time and the measured whole run.
   * - V2
     - stress ran its decks in series with a transistor-level test read, 2,225 s at ss_cold on one
       core, and sfdr's 132-cycle record takes about 1,085 s at any speed of the controller.
     - costs schedule
     - The test read co-simulated and a separate short run for the controller's own devices; sfdr is
       the one run allowed over ten minutes.
     - doc/runtime.rst.
   * - V3
     - One 25.77 um square per sampling cap cannot pass LVS against an array of units, and gives the
       cap one mismatch draw.
     - blocks the drawn core
     - Each sampling cap is sixteen 6.4 um cap_cmim instances (no m=), and the schematic rows were
       rerun with them.
     - function at tt on the normal-mode top level, outside CI, with the units against one square
       (0.164 and 0.165 LSB); every row in the whole CI run on 46a1306.

Drawn core
----------

Failures found while the core was drawn and extracted, and at the end of the stress work. Each note
in doc/notes/ gives the runs.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - On the first extracted core the floating latch of each bootstrapped switch stayed in its hold
       state (about 280 LSB of function error at tt), because the drawn wiring put about 11 fF on w
       and p. The wiring also cut the boost factor and the doubler's lift.
     - blocks function
     - CKW 4 um, CKP 6 um, CD1 and CD2 4 um, CB 20.5 um, sized against the extracted loads
       (doc/notes/latch-kick-after-extraction.md).
     - function and core_track_error on the extracted core at every corner.
   * - L2
     - The core's own bench, with trkb 70 ps ahead of trk on the track edge at ff_hot, left the
       latches in their hold state on the schematic (125 LSB).
     - risks function
     - Met on the extracted core with the resized caps and the same 70 ps lead
       (doc/notes/core-latch-track-skew.md).
     - core_track_error in signoff/cabhold_core.toml.
   * - L3
     - The extracted core showed stp's edge kicking the trim array's select NANDs 0.11 V past the
       rails (1.438 V), which the schematic's wire-load estimate had hidden.
     - blocks stress
     - stp's driver is 0.6/0.3 um (doc/notes/select-and-doubler-edge-kicks.md).
     - stress at every corner.
   * - L4
     - A via missing between a switch and its sampling cap would pass every simulation of the
       schematic.
     - risks the drawn core
     - LVS of the core in CI; the planted fault ``layout_missing_via`` leaves out the Via4 of the
       held-node riser.
     - lvs in signoff/cabhold_core.toml and its fault entry.

Model, controller benches and flow
----------------------------------

Held once the real-number model, the controller's benches and its OpenROAD flow had run in a whole
CI run (commit b318b32). One reviewer who had no part in that work read the specification, the plan
and those files, worked the controller's command sequences and the SDC's edges by hand, and ran
OpenSTA on the routed controller and the model in Icarus on copies. No ngspice run was made for the
review. E5 came from the fault logs of the same CI run.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The flow repaired timing against the platform's own copy of the cell Liberty, an older
       revision than the kit's files that ctrl_flow times with. Hold slack at the fast corner was
       0.0992 ns on the platform's file and 0.0956 ns on the kit's.
     - risks ctrl_hold
     - flow/config.mk points SLOW_LIB_FILES, FAST_LIB_FILES and TYP_LIB_FILES at the kit, and
       ctrl_flow fails unless the flow's clock tree and route steps read exactly the files it times
       with. The rebuilt controller gave 0.0979 ns.
     - ctrl_flow, tests/test_ctrl_flow.py.
   * - E2
     - The planted fault small_boost_caps fails model_sfdr at ss_cold with 59.9 dB, while the
       transistors with the same slip give 62.3 dB. The catch rests on the model reading 2.4 dB
       below the transistors there.
     - risks the faults check
     - Kept, because the slip moves both views by about 10 dB. The note says that the fault must be
       checked again after any change to the on-resistance fit.
     - the fault entry; doc/notes/model-fault-slips.md.
   * - E3
     - The agreement bench cut the transistor record without checking its length, so a run cut to
       130 samples gave a 126-sample record and a delta of 86.5 dB instead of an error.
     - costs schedule
     - The record is taken through ``spectrum.record``, which fails on a short record.
     - tests/test_spectrum.py.
   * - E4
     - doc/model.rst gave the feedthrough step as 0.45 V (it is 0.38 V), and the fault note said its
       entry had not run in a whole run.
     - style
     - Corrected.
     - doc/model.rst, doc/notes/model-fault-slips.md.
   * - E5
     - The fault unguarded_discharge patched the schematic of the drawn core, which no bench
       simulates, and was counted as caught because the stress bench found no cascode among the
       unnamed nets of the unmatched extraction.
     - blocks the faults check
     - Replaced by early_doubler, a clock-generator slip that is simulated as patched, caught by the
       new row stress_core_top_plate on its figure (doc/notes/discharge-fault-never-simulated.md).
     - the fault entry early_doubler.


Drawn blocks and the stress of the IP's own devices
---------------------------------------------------

Held once every row of the specification stood on the extracted core (commit af01322), on the plan
for drawing the clock generator, test mux and test buffer and for holding every device that the IP
draws to the stress limit. One reviewer who had no part in the plan worked its cases by hand, and
O1 to O5 came from runs on the landed work. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T5
     - The premise that the controller's kit cells put the stress row out of reach needs its
       evidence, and the same mechanism applies to every stack that the IP draws: the clock
       generator's phase gates and hold gate, the trim array's NANDs and the discharge path, which
       switch every period. A series node left floating when the device next to the output turns
       off is kicked past a rail by the next gate edge.
     - blocks stress, risks stress_own
     - The kit's netlists give a series node to every cell with two or more inputs and to every
       flop; three restricted syntheses gave 1.703, 1.717 and 1.669 V and the flow's netlist
       1.667 V (doc/notes/ctrl-cells-stacked-nodes.md). Each of the IP's own stacks takes its
       inputs in the edge order or ties its node, and says which beside the gate: the clock
       generator's NANDs take the early tap on the lower NMOS and its NORs on the PMOS at VDD
       (xschem/cabhold_clkgen.py), the hold gate ties its node through MNhx, the trim array's
       NANDs take stp on the upper NMOS and a static pin on the lower one
       (xschem/cabhold_trimarray.py), and the node below each discharge cascode is tied to VDD by
       MXU in track.
     - stress bench, ``stack_max_v``: the largest voltage on any device beside one of these series
       nodes with the inputs in range, 1.381 V at ss_cold (a clock-generator gate), 1.374 V at tt
       and 1.367 V at ff_hot, 1.32 V (CI run on b2bea25).
   * - O1
     - An overloaded driver can put an input at either rail. With one input at VDD and 1.32 V, the
       bottom-plate switch MB sees 1.556 V from drain to source at ss_cold, because the bottom plate
       dips below ground at the track edge, and the discharge cascode MK 1.536 V, because the gate
       sits at vin + k·VDD.
     - risks stress in use
     - The stress runs include stress_rails, with the inputs at the rails, so stress_own covers
       inputs anywhere from VSS to VDD. Three attempts (MK 0.5 and 1.0 um long, a cap on each
       bottom plate) did not bring both devices under 1.4 V without changing the track edge's
       order, so stress_own stays pending, and the datasheet limits each input to 0 to 1.15 V, the
       range that the runs show safe (doc/notes/inputs-at-the-rails.md).
     - stress bench (stress_rails) at every corner; the scratch runs at 1.10, 1.15 and 1.20 V in
       the note.
   * - O2
     - A clock stopped for milliseconds lets the doubler nodes leak away, and the next edge puts
       1.86 V on MC, MN1 and MN2 at ss_cold.
     - risks stress in use
     - Diodes MH1 and MH2 hold d1 and d2 near VDD.
     - stress_pause.
   * - O3
     - A 1 ns full-scale input fall at the hold edge puts 1.58 V on the switch's gate over its
       input at ss_cold.
     - risks stress in use
     - dis rises with trkb, and MB is 2 um.
     - stress_edge.
   * - O4
     - A slow supply ramp with clk low can leave a latch in its track state, and the first clock
       edge puts 1.54 V across it at ff_hot.
     - risks stress in use
     - A diode MLH from trkb holds p high in hold.
     - stress_powerup.
   * - O5
     - MLH's trkb wiring beside MB's gate kicked w at the hold edge: 1.401 V on MB at ss, 85 C.
     - risks stress in use
     - MLH drawn after MG, clear of w.
     - stress_edge_slow_hot.

E2 is closed by a new planted fault: the boost cap drawn at 15 um, which the model misses by 4.4 dB
at ss_cold (57.6 dB) and the transistors by 4.1 dB (57.9 dB), so the catch no longer rests on the
model's error (doc/notes/model-fault-slips.md).
