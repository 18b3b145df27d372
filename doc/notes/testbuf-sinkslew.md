# Downward slew with a smaller sink

Cutting the output sink from ten to six M8 fingers (about 65 uA) made the falling 0.4 V step take 407 ns to settle within 0.05 mV at ss_cold, beyond the 400 ns read window. The output slews down on the sink current alone into 20 pF, so the sink keeps ten fingers (about 110 uA at tt). The released design settles the same step in 223 ns at ss_cold.
