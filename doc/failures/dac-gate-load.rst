Trim DAC gate nodes over the 1 pF limit
=======================================

The first DAC's reference gate measured 1.03 pF, over the 1 pF allowed on a 1 nA gate node, and its PMOS flip ran at 0.5 nA into an estimated 1.1 pF (about 100 us, estimated and not simulated).

Smaller units and a 1 nA flip bring the gates to 0.71 pF and 0.63 pF, with time constants of 15 and 21 us at typical and 22 us at fast_hot.

A later AC analysis of each gate node at code 0 (gm from the low-frequency impedance, C from the -3 dB frequency, scratch decks) read 1.00 pF and 38.3 us on iref (42.8 us at fast_hot) and 1.00 pF and 40.8 us on gp for the binary DAC, so the 15 and 21 us above do not hold and the lines are over 35 us (pending, dac_gate_settling).
