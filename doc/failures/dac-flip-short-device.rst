Trim DAC flip without a cascode
===============================

Both a short and a longer flip device were tried with the drain straight on gp, where the voltage moves from 0.86 V at slow_cold to 1.40 V at fast_hot. An l = 2 flip (m = 11) gave a PMOS step of 0.044, 0.052 and 0.064 nA at slow_cold, typical and fast_hot (dac bench, --samples 0), and the supply read 6.06 nA at typical. An l = 4 flip had less drain effect but kept its own length shift (0.030, 0.034 and 0.039 nA with m = 10), and 1.5 nA would have needed about 60 um2 more on iref, which already carries 0.97 pF.

The flip is now l = 1 under a native cascode (failure note "Trim DAC flip cascoded from vcn").

Found while building the segmented DAC, which is not in ip/trim_dac.spice (failure note "Carry step of the binary-weighted trim DAC").
