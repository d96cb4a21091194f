Comparator's second stage resting at mid-rail at fast_hot
========================================================

At fast_hot an early version of the constant-charge candidate (the "Oscillator redesign" document) drew 1.3 uA on average in a scratch run. Its second stage was a low-threshold PMOS against a 200 nA starved NMOS, and at 70 C that PMOS conducted with the sense node only 0.35 V below vdd. Because the sink pulls vc back below the trip level within a few hundred nanoseconds, the comparator never completed its decision, and the second stage's output rested between 1.2 and 1.5 V for the whole pulse. The unstarved inverter after it then drew up to 66 uA.

Fix in the candidate: the second stage uses a standard-threshold PMOS, and a starved Schmitt trigger follows it, so a slow or incomplete trip edge never reaches an ordinary gate at mid-rail. The average supply current of the cell at fast_hot fell to 0.5 uA, most of it leakage of the minimum-length logic at 70 C.

Two later changes to the candidate made it worse and were taken back. Starving the second stage's PMOS at 50 nA raised the bench supply current at typical from 137 to 186 nA and the fixed time at fast_hot from 0.5 to 4.6 %. Shorter starving units on i_cmp (w 0.42, l 0.5 in place of w 1, l 1, to cut that node's gate load) left tripped_b with a 112 ns edge and raised the fixed time at typical to 2.5 %, so the units stay w 1, l 1.
