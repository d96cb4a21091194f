Trim DAC settling held back by the cascode gate bias
====================================================

In the binary-weighted DAC the first netlist gave each group one cascode finger per unit. At a code step the cascode drains swing between the output and the dump level (about 0.6 to 1 V), and their gate-drain overlap pushed the shared cascode gate bias (vcp or vcn) by 11 to 22 mV. That bias recovers with a time constant near 10 us, and the unit drains follow it, so the output current was still 0.008 nA off at typical and 0.0099 nA off at fast_hot 10 us after the +15 to -16 step (dac bench, settle_10us_na). The 1 nA gate lines did not move.

The cascodes now carry up to four units on one finger (1, 1, 1, 2 and 4 fingers), and the sign dumps use the same device types as the group dumps, so a group that is dumped by the sign keeps its drain where its own dump would hold it. The worst residual 10 us after a step is now 0.0030 nA at typical, 0.0012 nA at slow_cold and 0.0039 nA at fast_hot. The longer cascode gate diodes (l = 20) keep the unit drains near 0.15 to 0.2 V despite the denser cascodes.
