Pulse latch reset by a runt
===========================

In a scratch run of the constant-charge candidate (the "Oscillator redesign" document) at typical, the timer's done signal peaked at 0.6 V and the osc bench could not measure the edges of expired_b, which fell only to 0.9 V. The latch flips as soon as done passes the reset device's threshold, the pulse then reset the timer through a strong PMOS within a nanosecond, and the detector lost its pull-up with the pulse, so done disappeared before it had swung. The latch still flipped, but on a runt. A long-channel reset device in its place injected enough channel charge to pull the timer node 0.43 V below vss.

Fix in the candidate: the timer is reset through a 20 nA starved source, so it stays below the threshold for about 300 ns after the pulse, and a PMOS driven by expired_b keeps the detector's pull-up on once the timer has expired, which makes the detection regenerative and holds done high until the timer has recovered. done now swings fully and stays high for about 300 ns.
