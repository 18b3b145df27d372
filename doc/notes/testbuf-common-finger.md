# Tail current of the test buffer from one common finger

In the schematic the tail M5 is one 2 µm finger, the bias diode M8 one 4 µm finger and the sink M7 ten 4 µm fingers, all 1 µm long. The layout draws all three from one 2 µm by 1 µm unit in a single row (M5 as one unit, M8 as two, M7 as twenty), so that the sink and the tail track the diode. LVS merges the fingers and matches the schematic, but the extraction simulates 2 µm fingers where the schematic has 4 µm ones, and the narrow-width effect then moves the tail current.

| At tt, 1.2 V, 27 C | Schematic | Layout |
|---|---|---|
| M8 (nbias diode) | 9.74 µA | 9.64 µA |
| M5 (tail) | 3.87 µA | 4.38 µA |
| M5 over M8 | 0.40 | 0.45 |
| Unity-gain frequency, 20 pF | 10.9 MHz | 11.8 MHz |

The drawn tail is closer to the half of M8 that the design asks for, and the pair's gm and the unity-gain frequency rise with it. The schematic with the drawn finger counts (M8 ng=2, M7 ng=20, M3 and M4 ng=2), run in a scratch copy of its netlist, reproduced the layout's figures: 11.9 MHz at tt, and at ss_cold a falling settling of 243.7 ns against 246.3 ns on the extraction and 224.7 ns on the schematic, and an offset of −1.45 mV against −1.45 mV and −2.08 mV. The wiring accounts for only about 3 ns of the settling at ss_cold.

Note that the extraction has less phase margin than the schematic at every corner. A scratch copy of the stability deck, run at each corner's own temperature and supply, gave 71.2, 74.7 and 67.3 deg at tt, ss_cold and ff_hot on the extraction, against 73.6, 77.7 and 69.3 deg on the schematic. The buffer's budget is 65 deg.
