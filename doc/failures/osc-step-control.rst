Oscillator output wrong under the simulator's default step control
=================================================================

With the time step limited to 5 ns the oscillator toggles fout once a period and its periods are regular. The whole-circuit benches run long transients with ngspice's default step control, and there fout gained extra edges 13 to 680 ns after a real one, one edge was missed, and some resets came early, so the mean period read 9.2 us for 10.9 us. Both latches of the toggle were seen to flip within one step after a cut step, a numerical jump rather than a real input. Starving the hold inverters of both latches to 5 to 10 nA removed it at 5 ns steps only.
