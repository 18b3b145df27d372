# Decks that ran their transient twice

The whole-IP decks took twice as long as their own transient. With `ngspice -b`, a deck that has both a `.tran` line and a control block with `run` first runs the control block and then, once the control block ends, runs every analysis line of the deck again. A 100 ns piece of the function deck showed it in `rusage`: 98 s of analysis when the control block reached it, 199 s at exit, and a second, empty "Measurements for Transient Analysis" block in the log.

A second fault hid behind it. A `.meas` line of the deck prints its value but leaves no vector for the control block, so `let supply_uw = -supply_current * ...` in the power deck failed with 'RHS invalid' and the run gave no figure. A control-block `meas` of a two-node voltage such as `v(a,b)` fails too in this build, which left the stress scan without a single measure.

Every deck now measures inside its control block after `run`, ends that block with `quit`, and takes the supply from `.csparam supply={vdd}` where a threshold needs it. The stress scan makes each node difference a vector (`let stress_pair = v(a) - v(b)`) and measures that. The command benches already ended their control blocks with `quit`.
