# Floating latch at a slow power-up

The floating latch of each switch (MLPN, MLPP, MLWN and MLWP) sits between the boost capacitor's plates t and b, and only the kicks of trk and trkb through CKW and CKP set its state. Nothing set it while the clock stood in the hold phase. With a fast supply ramp, trkb rises with VDD, kicks p up through CKP, and the latch starts in its hold state (a 10 us ramp held for the two ff_hot samples that fail with 100 us, 1.373 and 1.376 V). With a ramp of 100 us or more that kick is negligible, the latch settles partway up the ramp, near a supply of 0.4 V, while t - b is only about 0.1 V, and the mismatch of its devices decides its state (seen in a scratch run of ff_hot sample 5 with the 1 ms ramp). On some mismatch samples at ff_hot one side settled with p at b and w at t (t - b about 0.47 V), the track state, so MP and MB conducted in hold. The first rising clk edge then pushed p below b through CKP and w above t through CKW, instead of flipping the latch, and put up to 1.54 V across the latch devices of that side. The diodes MH1 and MH2 keep t a few hundred millivolts up through a long hold, so the latch stays powered in that state until the clock starts. A start from the DC operating point with the supply up and clk low put the same 1.53 V across the latch at the first rising edge at ff_hot.

No stress run had seen it, because each ramps the supply over 100 ns or 500 ns and starts the clock within about 105 ns of the ramp's end, and none uses a mismatch sample.

## Bench

benches/stress_powerup.sp ramps the supply with clk standing low, gives the first rising clk edge 1 ms after the ramp, then runs three cycles at 20 MHz, with full-scale DC inputs from 50 ohm. The row stress_powerup runs it with ramps of 100 us and 1 ms, on six mismatch samples at each corner at 1.32 V, and holds every device outside the kit's standard cells to 1.4 V.

## Fix

Each side has a diode MLH from trkb to p (0.3/0.13 um, gate and drain on trkb). While clk stands low, trkb is at VDD and MLH holds p within a threshold of VDD, so MLWN pulls w to b and the latch takes its hold state, at power-up too. In track trkb is low and p sits at or above it, so MLH is off. MLH never sees more than the difference between p and trkb, at most 1.32 V with the inputs at the rails and 1.01 V inside their range (CI run on 4dde681). The core grew from 99.0 to 101.8 um in width for the two devices and their links.

## Attempts

1. An NMOS from VDD to p gated by trkb, in a copy of the extracted netlist of commit 7f8d366. It set the latch at power-up, but p dips below ground at the first track edges after a power-up, while t is still low, and that device then saw VDD minus p, up to 1.63 V at ss_cold in stress_hold and 1.49 V at tt.
2. The same device as a diode from trkb, gate and drain on trkb, 0.15/0.13 um in the same copy: every sample of stress_powerup met the limit, and stress_pause, stress_edge and the stress decks other than stress_ctrl kept their figures within 2 mV at each corner.
3. The diode at 0.3/0.13 um, the width of MH1 and MH2, drawn in the layout. Adopted.

## Runs

Largest voltage on any device outside the kit's cells over stress_powerup at 1.32 V, six mismatch samples each, on the extracted blocks (`signoff sim signoff/cabhold.toml stress_powerup --samples 6`; the corners ss 85 C and ff -40 C are scratch runs with signoff's ff_hot sample headers moved to those corners):

| Corner, ramp | Before (commit 7f8d366) | After |
|---|---|---|
| tt, 100 us and 1 ms | 1.382 V, trim select inverter | 1.381 V, trim select inverter |
| ss_cold, 100 us and 1 ms | 1.394 V, trim select inverter | 1.391 V, trim select inverter |
| ff_hot, 100 us | 1.539 V, latch of side N, 2 of 6 samples over 1.4 V | 1.374 V |
| ff_hot, 1 ms | 1.539 V, latch of side N, 4 of 6 samples over 1.4 V | 1.374 V |
| ss, 85 C, 100 us | not run | 1.380 V |
| ff, -40 C, 100 us | not run | 1.382 V |

With the simulator's node shunt raised to 10 Tohm, two of the ff_hot samples that failed before gave 1.373 and 1.374 V. A scratch deck that starts from the DC operating point with the supply up and clk low, first rising edge at 110 ns, gave 1.533 V at ff_hot before the fix and 1.372 V after (1.380 V tt, 1.391 V ss_cold).
