Bias-good released during the bias start-up surge
=================================================

The third constant-charge candidate (the "Oscillator redesign" document) first took its bias-good signal from a capacitor charged by a copy of the bias and a Schmitt trigger that needs the capacitor within some 0.3 V of vdd. In the whole circuit at typical, from the 0.3 V operating point and a 10 us supply ramp (scratch deck, signoff sim), the bias block's start-up drives i_cmp to 0.66 V against 0.45 V settled between 4 and 10 us, about a hundred times the settled current. The capacitor followed the ramp, bias-good rose at 5.0 us, and the cell ran at periods of 16 to 30 ns until the surge decayed. A 6 us transient took 64 s of CPU and 7539 time points.

Any delay or threshold built from a copy of the bias shrinks a hundredfold during the surge, so the hold-off cannot come from the bias. Fix: a supply-slope detector with no part from the bias. A 400 fF capacitor from vdd into an NMOS diode carries C dV/dt during the ramp, a detector more than a thousand times the diode's size outruns a fixed long-channel pull-up, and its output holds the bias-good capacitor at vss. The detector lets go some 5 us after the ramp, and the cell left reset at 21.4 us, once the surge had fallen to a few times the settled current. The detector's path is cut once the cell runs, because the diode's voltage decays for milliseconds and the detector otherwise drew some 100 nA.
