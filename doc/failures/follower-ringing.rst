Ringing in the flipped voltage follower
=======================================

Shrinking the feedback sink mf to w = 0.42, l = 4 made the follower's inner loop ring, seen as a second unity crossing near 355 kHz at +8 nA at slow_cold in the pm bench. w = 1, l = 8 over-damped it and cost 12 degrees of margin at -8 nA.

mf and mg are now w = 0.6, l = 6, which stays below an inversion coefficient of 0.1 at 9 nA and keeps both margins above 66 degrees.
