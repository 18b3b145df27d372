# The discharge fault was caught without being simulated

The planted fault unguarded_discharge replaced the switch's guarded gate discharge by one NMOS from the gate to ground in xschem/cabhold_bootsw.sch, and expected the row stress_discharge to fail. Once the core was drawn, every bench of signoff/cabhold.toml simulates the core's extracted layout, so the patched schematic was never simulated. The fault still counted as caught: in the fault's copy the schematic no longer matched the layout, the extracted nets kept Magic's own names (net_10_595_56_35 and the like), and the stress bench could not find the discharge cascode by its nets. The row was "missed" because no run printed mk_vds_max (CI runs on 0c3910c and b318b32), not because a device saw too much voltage.

Layout-consistent versions of the slip were tried on both views with the core-level stress bench (stress_core, 1.32 V, every corner):

| Slip in both views | stress_discharge at ss_cold |
|---|---|
| cascode MK at 0.13 um instead of 0.3 um | 1.289 V |
| pull-down MD at 0.13 um instead of 0.6 um | 1.270 V |
| MK's gate on dis and its source on VSS (no cascode) | not drawn: the core's channel routing then finds no VDD gate tap |

The cascode holds the node below it a threshold under VDD whatever the pull-down current, so the first two slips stay under 1.4 V. The third needs the core's routing reworked and was not done.

The fault was replaced by early_doubler, a slip in the clock generator, which stays schematic and is simulated as patched. It takes the doubler's late tap from t2 instead of t6, so the doubler kicks before the boost cap's bottom plate is grounded. The core-level stress bench then gives 1.475 V on the top-plate PMOS at ss_cold (1.320 V without the slip), and the new row stress_core_top_plate (at most 1.4 V) fails on that figure. The watched devices are still found by their nets, so a core fault that breaks the match between schematic and layout would again be counted as caught without a figure. A fault on the drawn core must therefore patch both views, as small_boost_caps does.
