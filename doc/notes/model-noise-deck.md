# The model's leakage and noise decks

Two of the model's block simulations did not run as first written.

## Leakage

A nested `.dc` sweep of the forced held node and the input, with clk held low, stopped with "Too many iterations without convergence" at its first point. The project's simulator options carry noopiter, so the sweep gets no gmin stepping, while a plain operating point of the same circuit converges through dynamic gmin stepping. The deck therefore sets each point with `alter` and runs `op` nine times at each of the three temperatures, which costs about 12 s.

## Noise

`.noise` stopped with "Noise simulation is not (yet) supported with 'option KLU'", and `option sparse` inside the control block did not switch the solver back. A `.options sparse` line in the deck, after the run's header, does. The bench treats that message as an ngspice error, and the fit fails when an integrated noise is zero or not finite.

With clk held high the boosted gates float at DC and the operating point left them near 1.07 V, so each gate gets a bench resistor from a source at 0.6 V + 0.8 VDD. At 1 Gohm that resistor did not set the gate, since the circuit's own paths pulled it down. At 10 Mohm and 100 Mohm the gate overdrive was 0.70 V and 0.56 V and the integrated noise 62.14 and 62.19 uV rms per side at tt, against 62.2 uV for kT/C on the 1.15 pF held node. The deck runs both values and fails if they differ by more than 2 %, so the resistor is shown not to set the noise at every corner.
