Trim DAC settling set by the vcn bias
=====================================

A code step swings the cascode drains of the switched groups by about 0.9 V, and the cascodes' overlap capacitance kicks vcn by 6 to 9 mV. The NMOS unit drains follow vcn, and at slow_cold the 4-unit groups sit only 0.10 V above vss, so the unit current follows too. vcn also couples into iref through the units' gate-drain capacitance, and iref takes over 30 us to recover.

With vcn biased at 0.075 nA the dac bench read 0.0038 nA 10 us after the +15 to -16 step at slow_cold, and the worst of 20 seeds read 0.0068 nA. At 0.15 nA the slow_cold figure fell to 0.0014 nA but fast_hot rose to 0.0042 nA. A second l = 20 diode in series with xnb, to lift the unit drains, left slow_cold without an operating point (gmin and source stepping failed, and the run was stopped). 0.1 nA with a 60 fF capacitor on vcn read 0.0047 nA at slow_cold.

vcn now runs at 0.15 nA with a 60 fF MIM capacitor (xcn), 95 fF and 27 us on the node. The worst residual over 20 seeds is 0.0024 nA at typical, 0.0041 nA at slow_cold and 0.0016 nA at fast_hot. The margin at slow_cold is the smallest, and it comes from the low drains of the 4-unit groups.

Found while building the segmented DAC, which is not in ip/trim_dac.spice (failure note "Carry step of the binary-weighted trim DAC").
