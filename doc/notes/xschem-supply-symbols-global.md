# Supply symbols made VDD and VSS global

The first drawn sheets took xschem's vdd.sym and gnd.sym for the supply and ground flags, and their netlists ended with `.GLOBAL VDD` and `.GLOBAL VSS`. Both symbols are declared global by default. Inside a subcircuit, ngspice then joins every device to the global node rather than to the VDD and VSS ports, so a bench that wires the block to its own supply (vdd and 0 in the block benches) would have left the block unpowered. Each supply flag on the drawn sheets now carries `global=false`, and the netlists have no .GLOBAL line. Check for that line whenever a supply symbol is added.
