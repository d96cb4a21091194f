Oscillator resting with its pulse state half high
=================================================

In the whole circuit at fast_hot (scratch copy of the func bench, 60 us from the operating point) the second constant-charge candidate did not oscillate. The pulse state sat at 1.67 V against a 1.98 V supply, the timer at 0.50 V, done at 0.39 V and vc at 4 mV, and nothing moved for the whole run. The state node drove the timer's reset PMOS directly, so 0.31 V below vdd left that switch partly on at fast_hot. The timer could then not run down, done stayed between the rails, and the clear device balanced the keeper.

Fix: the state node is buffered by two inverters, and the sink, the timer switches and the toggle take the buffered pulse, which is at a rail whenever the state is off one. From the same operating point the whole circuit then ran at fast_hot, and the func bench read an 8.8 % shift error. Found while building the second constant-charge candidate (the "Oscillator redesign" document), which is not in ip/osc.spice.
