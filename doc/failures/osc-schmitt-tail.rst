Slow tail on the comparator's Schmitt output
============================================

In the osc bench at typical the Schmitt trigger's output tripped_b fell in 42 ns (10 to 90 %) with the starving current raised from 200 to 400 nA, against 30 ns. The trigger itself switched in a few nanoseconds, but the last 0.7 V took some 40 ns, and during that tail the unstarved inverter after it drew about 300 nA of crowbar current. Weaker feedback devices in the trigger (l 0.5) changed nothing.

Fix: once the inverter after the trigger has moved, a full-strength path finishes the edge of tripped_b and holds it while trip agrees (two series devices, gated by tripped and by trip). The edge is now under 10 ns at the three corners.

Found while building the second constant-charge candidate (the "Oscillator redesign" document), which is not in ip/osc.spice.
