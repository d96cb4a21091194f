Comparator decision too slow for a voltage-reset ramp
=====================================================

Two more voltage-reset oscillators were built in scratch decks at typical (tt, 1.8 V, 27 C) and dropped.

The first had a single-ended NMOS comparator with a starved PMOS load and a hysteresis device switched in by the trip. The sense node took about 1 us to leave the rail once vc passed the trip level, and the release after the reset was as slow, so the reset switch discharged vc to 0.03 V.

The second compared vc with a reference switched between a high and a low window level, through a pair with cross-coupled PMOS loads. The loaded side of the latch rests at vdd, so it had to fall about 0.7 V on the pair's excess current before the cross-coupling helped. The trip came 37 mV late and the release about 150 ns after vc crossed the low level, by which time the switch had taken vc down to 0.3 V.

The cause is common to both. At tens of nanoamperes a decision node needs a few hundred nanoseconds to swing far enough to start regeneration when the input ramps at 25 mV/us, and a voltage reset that ends on the comparator's release inherits the same delay. Either delay is a fixed time in the period.

Fix, taken into the next candidate: a reset by a fixed charge (the "Oscillator redesign" document, constant-charge candidate). A trip starts one pulse of fixed length during which a current sink takes a fixed charge from vc while the charging current keeps flowing in, so the period is that charge over the charging current and the comparator's delay only moves the ramp up or down.
