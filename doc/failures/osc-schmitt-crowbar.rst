Crowbar current of fast Schmitt triggers on slow inputs
=======================================================

The third constant-charge candidate (the "Oscillator redesign" document) drew 182 nA from the osc bench's supply at typical and 507 nA at fast_hot (scratch copy of the osc bench with the drain current of every device on vdd averaged over 80 to 160 us, signoff sim). The three Schmitt triggers starved at about 450 nA for fast edges took 44, 25 and 24 nA at typical, because their inputs (the timer, the first comparator stage's output and the timer-ready detector) crossed the threshold in hundreds of nanoseconds. At fast_hot the first cut's toggle inverters added some 20 nA each.

Fix: each slow node drives a trigger at 30 nA or 150 nA first, and only that trigger's output, whose edge takes tens of nanoseconds, drives a trigger at 450 nA. The osc bench then read 126 nA at typical and 92 nA at slow_cold, but still 350 nA at fast_hot.
