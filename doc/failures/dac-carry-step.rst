Carry step of the binary-weighted trim DAC
==========================================

The first DAC switched binary-weighted groups, so the 15 to 16 step moved all 31 units. In a 10-sample typical mismatch run that step had a spread of 0.009 nA on the positive side and 0.013 nA on the negative side, 0.03 to 0.04 nA at 3 sigma against the 0.02 nA that the offset budget allows. The units could not grow, because the reference gate already carried 1.03 pF.

Every unit now has its own switch pair and decode gate (row and column lines from the upper three and lower two bits), so each code step moves exactly one unit. The 3-sigma carry step is about 0.012 nA at typical over 20 samples.
