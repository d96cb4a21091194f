Standard-cell toggle flipped without a clock
============================================

The third constant-charge candidate (the "Oscillator redesign" document) first toggled fout with a sky130_fd_sc_hd__dfrbp_1 clocked by the pulse and held its pulse state in two sky130_fd_sc_hd__nand2_1. In the whole circuit at typical from power-up (scratch deck, signoff sim, 100 ns maximum step) fout fell from 1.8 V to 0.02 V within one 1.15 ns step at 65.33 us while the clock, the reset and the supply did not move, and a later run missed two of four clock edges. The latch once rested with its output at 0.8 V for 12 us with both inputs inactive, which left the sink half open and took vc to 4 mV.

A standard cell stores its state on femtofarads with microampere feedback, so an implicit step far longer than its regeneration time has two solutions, and Newton's method can land on the flipped one (the failure note "Constant-charge candidate toggles falsely in the whole circuit" shows the same in an earlier candidate). ngspice's trtol = 1 removed the false toggles in one run at 2.5 times the time points.

Fix: the first cut's toggle, whose keepers are starved at 6 and 10 nA, and a pulse state node set and cleared by devices gated from regenerative stages and kept by starved keepers on 8 fF, so that no step can move a stored node far without its set or clear. The timer's recharge was made weaker than its sink, so that a half-high pulse always runs the timer down and clears the state. From power-up fout then changed once per pulse in every run that followed.
