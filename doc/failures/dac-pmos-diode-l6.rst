Trim DAC PMOS diode at l = 6
============================

The PMOS line diode was shortened from l = 8 to l = 6 to take gate area off gp. A ratio sweep against an l = 16 unit gave 2.68, 2.87 and 3.03 units a finger at fast_hot, typical and slow_cold, against 2.02 at all three for l = 8. With the diode at l = 6 the dac bench read a PMOS step of 0.055, 0.061 and 0.069 nA at slow_cold, typical and fast_hot, while the NMOS step stayed within 4 %.

The diode is back at l = 8 (22 fingers). Its 176 um2 are about a third of the gate area on gp, which is why the flip carries 1.65 nA (failure note "Trim DAC PMOS line time constant").

Found while building the segmented DAC, which is not in ip/trim_dac.spice (failure note "Carry step of the binary-weighted trim DAC").
