Redesigned oscillator sticks in the whole circuit
=================================================

A redesigned oscillator (level-sensitive reset, trip step set by unit counts, a 90 nA release assist that lifts the comparator's sense node while the switch is closed) passed every start case of the osc bench at three corners: from the operating point, from vc forced to vdd, and with i_cmp 50 us late. In the whole circuit (func bench, typical) four of the five points never toggled fout. The operating point had vc at 1.80 V, pulse at 0.77 V, trip at 0.59 V and sense at 1.14 V, with 2.9 uA drawn from the supply, and a 100 us transient from it moved no node by more than 1 mV.

The release assist closes a negative-feedback ring (pulse raises sense, sense lowers trip, trip lowers pulse) through starved stages. With vc at the rail the switch, half on, cannot pull vc to the floor, so nothing ends the ring and it rests at mid-rail. The osc bench did not find it, because its forced-trip case released vc at 10 ns from a bench switch and the cell then ran. The candidate also missed the fixed time (9 to 10 % against 3 %), because the ramp alone drives the first decision.

It is not taken into the design, and ip/osc.spice keeps the first cut. The next attempt needs a release that cannot form a loop with the pulse: the assist gated by vc having reached the floor, or a decision node that regenerates within millivolts, and a whole-circuit operating-point start at every corner before the cell is accepted.
