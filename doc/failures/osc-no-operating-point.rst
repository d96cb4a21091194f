No operating point for the constant-charge oscillator at slow_cold
==================================================================

With the second constant-charge candidate in the whole circuit, the func bench at slow_cold found no operating point in any of its five runs (signoff sim, run folder build/func4 of a scratch worktree): dynamic and true gmin stepping and source stepping failed, and ngspice's transient fallback stopped at its first time point with every node at NaN. The startup bench's settled run at slow_cold failed the same way, while its ramp run, which starts from a 0.3 V supply, converged. At typical and fast_hot the same netlist converged by true gmin stepping.

Scratch copies of the slow_cold run showed the following:

- The first candidate (NOR latch and sky130_fd_sc_hd__dfxbp_1) fails in the same way, and so do versions without the toggle, without the finishing paths, or with the pulse state held by a 10 nA sink instead of a keeper.
- A version with nothing but the set and clear devices on the pulse state converged at slow_cold and fast_hot. At fast_hot it then rested for the whole 100 us with the floating state at 0.97 V, which is a stuck state, and at slow_cold it gave only two fout edges in 100 us.
- Removing the trim DAC does not help.
- A .nodeset of the reset state, gmin down to 1e-15 S, abstol up to 1e-12 A, more gmin and source steps, gminfactor 2 and 3, and the KLU solver all fail.
- The transient fallback also fails with the first-cut oscillator at slow_cold. With the kit's model check on, ngspice stops on PMOS bins with a negative Pclm at ss, in the DAC and in the extracted splitter. The first cut converges only because true gmin stepping succeeds.

The likely cause is that vc has no resistive path at dc. At the operating point, the 200 nA sink through a half-open switch must take exactly the charging current, and that balance sits behind the whole comparator and pulse chain, so the Newton problem is badly conditioned. The first cut's reset switch goes to a diode-held floor, which gives vc that path.

From the startup bench's 0.3 V operating point and 10 us ramp, the same candidate ran at slow_cold, with fout's period settling at 9.85 to 9.91 us over the last ten periods of 400 us, after some short cycles of 0.1 us while the bias started (signoff sim startup, scratch worktree). A copy of the offset bench with the same ramp start and 420 us transients ran both of two seeds at slow_cold, and windows of 16 periods taken from 200 us read offsets of -0.14 and -0.05 nA (periods of 10.9 and 7.8 us, scratch run).

Open: a dc path for vc that the period does not see, or whole-circuit benches that start from the supply ramp's low-voltage operating point. The candidate is not in ip/osc.spice.
