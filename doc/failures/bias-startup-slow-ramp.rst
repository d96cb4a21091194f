Bias start-up coupled from the supply ramp
==========================================

The bias started through a pulse that the supply ramp coupled into su over a 130 fF gate capacitor, so a slow ramp gave no pulse and the mirror could rest with pc at vdd and no current in any branch. With the start-up pull-down on pc removed, the bias_startup bench settles at 0.018 nA of i_osc instead of 20 nA at typical.

The start-up is now a DC condition. While the mirror carries no current the reference sink holds ibias low, so xpst lifts su and xnsp pulls pc down. Once the ng branch conducts, xnsr takes su to about 15 mV and xpst draws 0.6 to 0.8 nA. The off pull-down leaks 0.07 pA into pc at typical and 1.2 pA at fast_hot, against the 1.1 nA of that branch. The bench ramps the supply from 0.3 V because at slow_cold ngspice finds no operating point at 0 V.
