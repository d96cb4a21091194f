Trim DAC flip cascoded from vcn
===============================

The first segmented DAC made the 1.5 nA flip to the PMOS line from an l = 1 copy of the reference, cascoded by an LVT device on vcn, because an l = 1 device with its drain at gp carries about 20 % more than the diode. vcn takes the cascode kicks of every group step, and the flip passed them into gp, whose time constant is over 30 us. With 0.1 nA on vcn the dac bench read 0.0053 nA 10 us after the -16 to +15 step at typical (settle_na_1). With 0.15 nA on vcn the step met, but the PMOS step followed the level of vcn (0.0527 nA at typical and 0.0605 nA at fast_hot), and the slow_cold transient stopped with a time step too small at iref.

The flip cascode is now a native device (nfet_03v3_nvt, w = 1, l = 0.6) with its gate on iref. Its source sits at 0.43 to 0.47 V at all three corners, and vcn no longer reaches gp.

Found while building the segmented DAC, which is not in ip/trim_dac.spice (failure note "Carry step of the binary-weighted trim DAC").
