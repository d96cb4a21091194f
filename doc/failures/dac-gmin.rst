False trim DAC error from the default gmin
==========================================

At the default gmin of 1e-12 S each unit drain leaks about 1.4 pA to ground in the simulator, which read as a 3 % gain error and an 18 pA offset at outp and outn. Every deck that measures currents of this size runs with gmin = 1e-15 S.
