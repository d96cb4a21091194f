Whole circuit stops oscillating with mismatch
=============================================

In the offset bench with mismatch, the whole circuit's fout stays at a rail in both steer states in 18 of 20 seeds at typical, 19 of 20 at slow_cold and 17 of 20 at fast_hot, while the nominal circuit runs at every corner. The oscillator alone, fed by ideal currents, runs in 3 of 4 seeds at slow_cold, with periods from 7.2 to 10.5 us against 10.1 us nominal, so its trip step is sensitive to mismatch, but that alone does not explain the whole circuit.

The cause is not found yet. The bias start-up and the oscillator's starved logic, whose hold inverters run at 5 to 10 nA, are the first suspects. The offset_raw row is now taken from the DC current into a held vc, which needs no oscillator, so the stop stays open under the oscillator's redesign only.
