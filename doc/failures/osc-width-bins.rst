Comparator latched by width-bin current ratios
==============================================

A comparator test deck with a 10 nA load of one PMOS w=2, l=4 and a 5 nA regeneration sink of one NMOS w=1, l=4 rested tripped with vc 0.27 V below floor (typical, DC operating point). The load gave less than twice its w=1 diode's current. In this kit the weak-inversion current per micrometre jumps between width bins: at l=4 and equal gate voltage a PMOS of w=0.42 gives 5.9 nA/um, w=1 gives 2.0 nA/um and w=2 gives 0.94 nA/um, and an NMOS of w=0.42 gives 1.4 times the density of w=1. Every ratio that sets the oscillator's trip step, its regeneration or its load is now a count of identical unit devices, repeated as instances.

Found while building the oscillator candidate described in the "Oscillator redesign" document, which is not yet in ip/osc.spice.
