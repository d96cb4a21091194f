Trim DAC PMOS line time constant
================================

With a 1.5 nA flip, the segmented DAC's PMOS gate line gp measured 1.19 pF, within the 1 pF allowed for each nA of line current, but its time constant was 36.7 us at typical and 38.2 us at slow_cold, against 35 us. The PMOS diode has a gm/ID of about 21 /V, against 29 /V for the l = 1 NMOS reference, so the PMOS line needs more current for the same capacitance. Smaller PMOS units do not help, because the l = 8 diode then needs more fingers for the same current, and the gate area on gp stays near 500 um2 for units between l = 8 and l = 12.

The flip now carries 1.65 nA (xnf m = 11). gp measures 1.23 pF and 34.5 us at typical, 34.4 us at fast_hot and 36.0 us at slow_cold, and the DAC draws 5.96 nA at typical. The figures come from the impedance of the node in an AC analysis at code 0 (gm from the low-frequency impedance, C from the -3 dB frequency). Measured the same way, the binary DAC had 1.00 pF and 40.8 us on gp at 1 nA, and 1.00 pF and 38.3 us (42.8 us at fast_hot) on iref. The iref line of the segmented DAC measures 0.99 pF and 33.7 us at typical but 37.4 us at fast_hot, where the diode's gm/ID falls with temperature. That is still open, as is slow_cold on gp.

Found while building the segmented DAC, which is not in ip/trim_dac.spice (failure note "Carry step of the binary-weighted trim DAC").
