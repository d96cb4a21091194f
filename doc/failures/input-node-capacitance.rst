Core capacitance on the input node
==================================

The core's output current into a held vc (thd_core bench, typical) read -30.3 dB of THD with the 0.5 pF source, mostly third harmonic. The current that charges in1 is taken from Go's input but not copied by GA and GB, and it is largest at the zero crossing of the asinh node. An AC run of the core with its loops closed (current into in1 at 1 kHz, Iin2 at +6 nA, the error of the vc current against its DC value referred back through the conductance of in1) put about 0.48 pF on in1 at zero input. Six input devices of w = 8, l = 4 and three lvt cascodes gated from in1 made most of it, with the lag of Go's w = 4, l = 4 PMOS mirror.

The input devices are now w = 2, l = 2 (inversion coefficient 0.009 at 8 nA), the lvt cascodes are gated from vref instead of the cell inputs, and the mirror is w = 2, l = 2. The same AC run gives 64 fF at zero input and 21 fF and -65 fF at +6 and -6 nA. thd_core reads -36.0 dB at typical. The follower's feedback device went from l = 6 to l = 3, because the input loop's phase margin at -8 nA fell to 49 degrees at slow_cold once the crossover rose with the smaller capacitance.
