Constant-charge candidate toggles falsely in the whole circuit
==============================================================

The constant-charge candidate met its osc bench rows except the slow-edge row at typical and slow_cold, but in the whole circuit the func bench at typical read a shift error of 199 % (shifts of +67, -43, -30 and +36 %), because fout's edges no longer followed the pulses. In a 150 us scratch copy of that run, with the toggle clocked by the pulse, two of 21 pulses gave no fout edge at the func bench's 100 ns maximum step. At a 10 ns step one pulse rose twice within 10 ns and fout once toggled twice. Clocking the toggle from done or from the comparator's tripped signal moved the misses but did not remove them.

In the osc bench at slow_cold (5 ns maximum step) the pulse latch and the sky130_fd_sc_hd__dfxbp_1 toggle both flipped within one 2 ns step at 99.472 us, while their inputs (set, done and the toggle's clock) were all at 0 V, and the latch then fell back. Two bistable elements with no input switching together points to the simulator: with a step far longer than a latch's own regeneration time the implicit step has more than one solution, and Newton's method can land on the flipped one. The first cut met the same problem in its toggle, which is why its keepers are starved (failure note "Output toggle racing through" and the toggle comments in ip/osc.spice).

A rerun of the same slow_cold osc bench with the toggle clocked by tripped showed two false double toggles with ngspice's default truncation-error tolerance (trtol = 7) and none with trtol = 1, at 1.7 times the run time (4.8 against 2.8 minutes), which confirms that the flips are the simulator's.

Open: the candidate's latch and toggle need stored nodes that no single step can move far, such as current-limited keepers and explicit storage capacitance, before the candidate can be judged in the whole circuit. It is not in ip/osc.spice.

In the second candidate the NOR latch became a pulse state node set and cleared by input-gated devices and held by a keeper starved at 10 and 20 nA, buffered twice before it reaches the sink and the timer, and the sky130_fd_sc_hd__dfxbp_1 toggle gave way to the first cut's toggle with its starved keepers. In the whole circuit the func bench then read a shift error of 7.6 % at typical and 8.8 % at fast_hot, with fout's edges following the pulses (signoff sim, run folder build/func4 of a scratch worktree), but at slow_cold no operating point was found (failure note "No operating point for the constant-charge oscillator at slow_cold").
