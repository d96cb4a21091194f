Third harmonic above the typical THD limit
==========================================

The thd bench reads -29.5 dB at typical (-30.6 dB slow_cold, -28.8 dB fast_hot) against -30 dB at typical, so the every-corner limit of -26 dB is met and the typical one is not. A least-squares fit of the typical run puts the third harmonic at -30.1 dB of the fundamental and the second at -41 dB, so the distortion is odd and comes from the core, where the sinh of GA and GB does not quite cancel the asinh of Go at 6 nA. The 5.9 % fixed time of the oscillator compresses the shift but gives mainly a second harmonic.

The core is not changed yet, and thd_tt stays on the pending list with its best figure.
