False trim DAC error from the default gmin
==========================================

At the default gmin of 1e-12 S each unit drain leaks about 1.4 pA to ground in the simulator, which read as a 3 % gain error and an 18 pA offset at outp and outn. The trim DAC's bench runs with gmin = 1e-15 S. The whole-circuit benches keep the default, because a lower gmin stopped the slow_cold transients, so their figures carry this leak at the picoampere level.
