Splitter loop margin lost to track coupling
===========================================

With the core drawn as one row of devices under a channel of metal 2 tracks at a 0.5 um pitch, the extracted splitter read 46.2 degrees of phase margin at typical and 44.3 degrees at fast_hot with Iin2 at -8 nA (pm bench, extracted), against 68.6 degrees on the schematic. The extraction put 20 to 70 fF on the follower nodes da, dc, x and y, much of it coupling between neighbouring tracks that run the length of the 36-unit common-centroid cluster (about 190 um).

The tracks were moved to a 1 um pitch, which brought the margin to 49.8 degrees at typical, 45.1 degrees at slow_cold and 48.2 degrees at fast_hot. A 1.5 um pitch gave no more, because the longer risers add what the wider spacing saves. The margin at slow_cold is still too thin to accept, so the cluster's wiring or the loop's compensation is the next step.
