Oscillator slow to start
========================

The floor capacitor was charged only by the resets, so the first periods took 30 to 55 us after the supply ramp. A start-up follower sized 0.1 V below the running floor now charges it after power-up.
