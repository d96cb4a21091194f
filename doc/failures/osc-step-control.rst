Oscillator output wrong under the simulator's default step control
=================================================================

With the time step limited to 5 ns the oscillator toggled fout once a period and its periods were regular. The whole-circuit benches run long transients with ngspice's own step control, and there fout gained extra edges 13 to 680 ns after a real one, one edge was missed, and some resets came early, so the mean period read 9.2 us for 10.9 us. Both latches of the toggle were seen to flip within one step after a cut step, a numerical jump rather than a real input.

The cause was the charge tolerance. ngspice's default chgtol of 1e-14 C is more than the whole charge on a 5 fF node at 1.8 V, so the truncation-error control never held the step on the oscillator's small nodes. Every simulation now runs with chgtol = 1e-17 C and abstol = 1e-15 A, set once in the configuration's [spice] options together with gear integration (see the note on the slow_cold transients). In a 120 us whole-circuit run at typical, with gmin also at 1e-15 S and trapezoidal integration, fout then had one edge a period, and the run took 103 s, against 115 s with the defaults.
