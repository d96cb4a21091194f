Trim DAC step spread from the small reference devices
=====================================================

The segmented DAC meets the 0.02 nA carry row, but its step varies more between mismatch seeds than the binary DAC's. In the 20-sample typical run the PMOS step had a spread of 0.0036 nA (7.3 %) and the NMOS step 0.0028 nA (5.5 %), against 2.0 % and 2.4 % before. The supply current ranged from 5.32 to 6.48 nA over the seeds (sigma 0.31 nA), because the flip current follows the same devices. The reference diode (7 um2) and the flip (11 um2) are l = 1 devices, sized to leave the gate area on iref to the units.

The calibration measures the steps, so the spread costs trim range and rounding only. At 3 sigma the PMOS step lies between 0.038 and 0.060 nA, which gives a range of about ±1.2 nA and a rounding of 0.030 nA, against ±1.55 nA and 0.025 nA in the offset budget. This is still open. More gate area on xnr and xnf moves iref past 35 us unless the units shrink again, and the carry row is then closer to its limit.

Found while building the segmented DAC, which is not in ip/trim_dac.spice (failure note "Carry step of the binary-weighted trim DAC").
