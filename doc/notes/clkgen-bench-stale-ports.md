# Clock generator bench behind its cell

benches/blocks/cabhold_clkgen_tb.sp still instantiates the clock generator with the phases zdn and disb, which the cell lost when the bootstrapped core was added (commit d0e81b9). The cell now has eleven ports (clk, samp_en, trk, trkb, dis, gndp, dbl, dblb, stp, VDD, VSS) against the bench's thirteen, so ngspice stops with "Too many parameters for subcircuit type cabhold_clkgen" at every corner, tt included, before any analysis. The crossings run therefore has no clkgen figure of its own, and the clock generator is exercised at the crossings only inside the function bench.

The bench must be brought back to the cell's ports, and its hold and track order checks rewritten for the phases that exist, before the clock generator's phase gaps can be read at any corner. The bench was left as it is here, because the clock generator is being changed at the same time.
