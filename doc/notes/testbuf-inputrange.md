# Tail headroom at ss_cold

With a narrow input pair at about 5 uA a side, the pair ran in moderate inversion, and at ss_cold with 0.55 V on tin the tail device was left with 30 mV and fell out of saturation. The loop gain collapsed, and the follower's error changed by 2.3 % of the input between 0.55 V and 0.65 V, enough to corrupt a P minus N read. The pair is now 4 um at 2.5 uA a side (tail at half an M8 finger), and the Miller cap was halved to hold the unity-gain frequency, so the tail keeps 70 mV at 0.55 V and the error slope stays under 0.5 % from 0.55 V to 0.65 V.
