Carry step of the binary-weighted trim DAC
==========================================

The first DAC switched binary-weighted groups, so the 15 to 16 step moved all 31 units. In a 10-sample typical mismatch run that step had a spread of 0.009 nA on the positive side and 0.013 nA on the negative side, 0.03 to 0.04 nA at 3 sigma against the 0.02 nA that the offset budget allows. The units could not grow, because the reference gate already carried 1.03 pF.

Every unit now has its own switch pair and decode gate (row and column lines from the upper three and lower two bits), so each code step moves exactly one unit. The 3-sigma carry step is about 0.012 nA at typical over 20 samples.

The decoded DAC cost too much simulation time (290 devices), and binary groups of w = 1, l = 8 units replaced it. They read 0.043 nA (positive side) and -0.051 nA (negative side) at 3 sigma over 20 typical samples, because the carry still moves 31 units of 8 um2.

A segmented DAC was built next, with binary groups of 1 and 2 units and seven thermometer groups of 4, so a carry moves at most 7 units. Its units were 10.4 um2 (NMOS) and 12 um2 (PMOS), its reference and flip l = 1, and its flip 1.65 nA, to keep the gate lines near 35 us. The carry row read 0.0134 nA at typical (0.0139 nA at slow_cold and 0.0125 nA at fast_hot over the same 20 seeds) with 133 devices, and the whole circuit took about 0.46 s more CPU a period. It is not in the design, because in the clean-clone CI run of commit 6357656 the whole-circuit transients at slow_cold stopped with a time step too small (func at 5.9 us, thd_8na at 221 us), which they do not with the binary groups. The binary groups are back in ip/trim_dac.spice and the row stays open.
