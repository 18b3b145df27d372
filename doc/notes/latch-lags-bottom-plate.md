# Floating latch lags the grounded bottom plate

The stress run at tt and 1.32 V found 1.765 V from p to b in the bootstrapped switch, on MLWN's gate and MLPN's drain, at the hold start after a track at vin = 1.0 V (981.4 ns in stress_track). When gndp turns MG on, b falls from 1.0 V to 0.08 V in about 60 ps and the top plate t follows it through CB. The latch node p, which sits at t in hold, follows only through MLPP (0.3 um), while the 4 um kick cap CKP ties it to trkb. p is still at 1.84 V when b reaches 0.08 V, and settles to t about 1 ns later.

The same hold start gives 1.53 V from p to w. Both are open in signoff/pending under the stress row.

The fix to be tried is to ground b more slowly (a narrower MG, so that b falls over about 0.4 ns, still within the C3 window) and to widen MLPP, so that p tracks t within about 0.1 V. The kick cap cannot simply shrink, because it must still flip the latch at every corner. This has not been simulated yet.
