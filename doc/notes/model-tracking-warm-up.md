# Model fits at ss_cold after start-up

The first tracking deck of the model started its DC levels after two warm-up cycles at 0.6 V, and the first level jumped to 0.2 V on P and 1.0 V on N. At ss_cold the fit then gave a negative on-resistance for N at 1.0 V, an N pedestal 0.7 mV off the trend of the other eight levels and a cut-off delay of 0.39 ns against about 1.2 ns at the other levels. The model's SFDR at 4.84375 MHz came out at 55.4 dB, set by HD2, against 72.1 dB on the transistors (sfdr bench, CI run on ffdfe25).

## Cause

The boost cap is charged to VDD only by the third hold after start-up at ss_cold. A transient of the normal-mode top level at ss_cold with a 0.4 V input step in the first hold showed the gate reaching only 0.73 V in the second track phase and 1.81 V in the third. The first level's track phase was the third, so the held node at 1.0 V was still settling when the lag ramp and the hold edge came, and only N, which jumped up to 1.0 V, showed it.

## Fix

The deck now runs warm-up cycles already at the first level's input, so no level starts from a large step. Four were not enough: at ss_cold the held node at 1.0 V still moved by 80 uV from the fourth to the fifth cycle, and with the doubler caps at 3 um (doc/notes/model-fault-slips.md) its held error was still 66 mV in the fourth cycle. The deck runs eight. The edge ramps run down from 1.0 V after the last DC level, so each step between cycles is 0.2 V or less, and the hold-mode feedthrough is taken from the step to the trim cycles. The mid-track lag ramp starts 6 ns into the track phase and leaves 12 ns of flat input before the hold edge, so a slow corner's tracking lag has decayed before the DC value is sampled. The fit fails when the on-resistance is not positive at every level, so an unsettled level stops the bench instead of entering the model. With these changes the model gave 86.3 dB at tt, 71.5 dB at ss_cold and 65.7 dB at ff_hot on commit 4ed3a89, each within 1.1 dB of the transistor sfdr row (doc/model.rst).
