# Held-node load during a read

With 0.3 um NMOS and 0.6 um PMOS pass devices, and the tin route counted in both the mux and the buffer, the capacitance added to a selected held node (buffer input included) reached 10.1 fF at ss_cold, above the 10 fF budget. The pass devices were shrunk to the minimum (0.15 um and 0.3 um) and the tin route is now carried once, in the mux. The mux now adds at most 7.0 fF, and the whole load during a read at 0.6 V is at most 9.5 fF with the buffer input included.
