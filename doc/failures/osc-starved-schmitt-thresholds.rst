Starved Schmitt triggers with misplaced thresholds
==================================================

Three faults of the third constant-charge candidate (the "Oscillator redesign" document) came from starved Schmitt triggers, all in whole-circuit scratch runs at typical from power-up.

- With equal limits on both sides (110 nA PMOS, 100 nA NMOS) the comparator's trigger switched only when the sense node had fallen to 0.35 V, just above the lowest level that node reaches, so the trip was marginal and the output peaked at 0.5 to 0.7 V. Fix: the first trigger is starved on the NMOS side only (30 nA), so it switches while sense is within some 0.4 V of vdd, and a second trigger starved on the PMOS side at about 450 nA makes the edge.
- A regeneration device that added 10 nA to the sense node once tripped, against a 12 nA load, held the comparator tripped for good while the surge decayed, and vc was taken to 4 mV. Fix: 6 nA, half the load, so the comparator releases some 25 mV below the trip.
- The timer's trigger had hysteresis in both directions. In one period the pulse ended with the timer at 0.6 V instead of 0.3 V, because a step jumped across the hysteresis band, and the period came 20 % short. Fix: the hysteresis device is enabled only while the timer recovers, so the falling threshold has no band, and the timer's bottom then moved smoothly from 0.62 to 0.58 V over seventeen periods.
