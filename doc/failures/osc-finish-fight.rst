Finishing paths that fought the starved stages
==============================================

The first finishing paths on tripped_b and expired_b were gated by the stage's own input and output only. On expired_b the pull-up path was then on between pulses and had to be overcome by the 400 nA starved inverter before the timer could end the pulse, which moved the end of the pulse to a PMOS threshold and lengthened the period from 10.05 to 11.07 us at typical (scratch osc bench).

A second version enabled each path only in the pulse phase in which its edge comes. At fast_hot the pulse then ended within nanoseconds of done, which turned the pull-down on expired_b off before the edge had finished, so expired_b stopped at some 0.3 V and the bench could not measure its edge. On tripped_b the pulse_b gating left a 0.2 V, 0.5 ns bounce after every fall, which the edge measurement read as a 374 ns rise.

Fix: the pull-up on expired_b, which would delay the end of the pulse, is enabled only after the pulse, and its pull-down is held by done and the expired timer until the timer has recovered. The paths on tripped_b are gated by trip and tripped alone, because their only effect is on the comparator's delay, which the period does not depend on.

Found while building the second constant-charge candidate (the "Oscillator redesign" document), which is not in ip/osc.spice.
