Pulse timer spread over the corners
===================================

The first version of the constant-charge candidate (the "Oscillator redesign" document) charged its timer capacitor from a PMOS copy of the bias and ended the pulse at an NMOS threshold. The charge per pulse is the sink current times the pulse length, so its spread over the corners is that of the ratio of an NMOS copy to a PMOS copy (3.2 to 3.9), the NMOS threshold (0.53 to 0.62 V) and the MIM capacitance (0.72 to 0.91 of nominal, fast_hot to slow_cold), all in the same direction. The period read 13.8 us at slow_cold and 7.5 us at fast_hot in scratch runs, outside 8 to 13 us.

Fix in the candidate: the timer is held at vdd between pulses and run down by a quarter copy of the sink itself, so the current ratio is a unit count. The swing from vdd to the NMOS threshold grows with the supply from slow_cold to fast_hot and offsets the MIM spread. The period in scratch runs then read 9.8, 10.3 and 10.5 us at slow_cold, typical and fast_hot.
