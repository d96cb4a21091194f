Oscillator period tracking the threshold voltage
================================================

A trip point set by one gate-source voltage above the floor moves with the threshold voltage in the same direction as the MIM capacitance corner, so the period was estimated at about 13.2 us slow and 7 us fast. The trip step now comes from the current-density ratio of the comparator's input device and its source follower, about 0.20 V at every corner, and it grows when hot, which offsets the smaller MIM capacitance at fast_hot.
