# Test buffer enable edge on the extracted layout

With the test buffer extracted, the stress bench's test read (stress_read) found two of its nodes kicked past VDD at the edge where the controller enables the buffer (580 ns, 1.32 V), while every other device of the IP stayed under 1.4 V.

| Node | Device, pair | Peak | Cause |
|---|---|---|---|
| mg | M2, gate to drain | 1.434 V at tt | 3.6 fF from buf_en's Metal4 riser, which ran 0.9 um beside mg's Metal4 link for 31 um. mg floats above VDD once MPU2 opens, since the diode M3 then conducts no current, until the tail current pulls it down. |
| en_b | MINVN, drain to source | 1.433 V at ss_cold | the enable inverter's own gate-drain caps, kicked by buf_en's fast rise with only about 15 fF on en_b |

mg's link now runs at x = 4.6 um, clear of buf_en's riser, and mg takes the high channel's lowest track, away from buf_en's, which brought the coupling to 0.95 fF. en_b carries a 3.5 um cap_cmim (CEN) to VSS, as the clock generator's and the mux's inverters do. A 1.3 um cap left 1.414 V at ss_cold. With both, stress_read gave 1.381 V at tt and 1.375 V at ff_hot, with no buffer device among the worst, and the buffer's own rows are unchanged (settling 246.4 ns at ss_cold, phase margin 67.3 deg at ff_hot).

The runs were `signoff sim` of the stress bench's test read alone in a scratch configuration, on the working tree after commit 7f39b6d, extracted blocks.
