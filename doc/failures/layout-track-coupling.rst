Splitter loop margin lost to track coupling
===========================================

With the core drawn as one row of devices under a channel of metal 2 tracks at a 0.5 um pitch, the extracted splitter read 46.2 degrees of phase margin at typical and 44.3 degrees at fast_hot with Iin2 at -8 nA (pm bench, extracted), against 68.6 degrees on the schematic. The extraction put 20 to 70 fF on the follower nodes da, dc, x and y, much of it coupling between neighbouring tracks that run the length of the 36-unit common-centroid cluster (about 190 um).

The tracks were moved to a 1 um pitch, which brought the margin to 49.8 degrees at typical, 45.1 degrees at slow_cold and 48.2 degrees at fast_hot. A 1.5 um pitch gave no more, because the longer risers add what the wider spacing saves. The margin at slow_cold is still too thin to accept, so the cluster's wiring or the loop's compensation is the next step.

With the core simulated from its extracted layout in every bench, the input loop read 42.8 degrees at typical and the splitter loop 47.1 degrees at slow_cold, both at -8 nA (pm bench). The tracks put 15 to 24 fF on every internal node of the sinh cells and 40 to 80 fF on the splitter's. Removing the wiring capacitance of one node at a time in the extracted netlist showed that the follower drain da sets the margin in both loops: without it the input loop read 63 degrees and the splitter loop 65.5 degrees at typical, while no other node gave more than 5 degrees. da is the follower's high-impedance node, and the follower's own loop crosses over near gm(ma)/C(da), with ma at its 1 nA bias, which is only three times the input loop's crossover at -8 nA.

The layout script now keeps a device whose gate is driven from inside its own instance (the follower sinks, the mirrors) in a cluster of that instance alone, nests the roles of a cluster outward from its centre in netlist order, and orders all clusters in one row to shorten the internal nets, counting high-impedance nets (those that reach no source) ten times. Neighbouring clusters of one kind share a guard ring. The internal nets take the lowest tracks, and nets that do not overlap share one. The follower sinks of the amp went from l = 3 to l = 2, which takes gate capacitance off da, and the splitter's compensation capacitor went from 14 x 14 um to 18 x 18 um.

The worst margins at -8 nA are now 53.0, 50.3 and 55.9 degrees for the input loop and 58.0, 54.7 and 57.4 degrees for the splitter loop at typical, slow_cold and fast_hot. Go's da still carries about 20 fF, because its follower sink, its bias source and its input device sit in three different clusters.
