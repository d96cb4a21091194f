* ramp mean, (bottom + top) / 2 from the osc bench: 0.68 V at typical, 0.71 V at
* slow_cold and 0.65 V at fast_hot, which lie on one line in the supply
.param vc_mean={0.68 - (vdd - 1.8) / 6}
